import itertools

import pytest

from imprint_pins.states import StateError, cell_view, evaluate, pin_states, plan, state_name

MADE_UP = {"inputs": ["A", "B", "C"], "outputs": {"X": "A&B&C"}}


def levels_of(pins, code):
    return {pin: (code >> (len(pins) - 1 - index)) & 1 for index, pin in enumerate(pins)}


@pytest.mark.parametrize("expression, truth", [
    ("!A&(B|C)", lambda A, B, C: (not A) and (B or C)),
    ("A B", lambda A, B, C: A and B),
    ("A B | C", lambda A, B, C: (A and B) or C),
    ("A'", lambda A, B, C: not A),
    ("(A B)'", lambda A, B, C: not (A and B)),
    ("A^B", lambda A, B, C: A != B),
    ("A^B^C", lambda A, B, C: (A != B) != C),
    ("A*B+C", lambda A, B, C: (A and B) or C),
    ("A|B&C", lambda A, B, C: A or (B and C)),
    ("!(A|B)", lambda A, B, C: not (A or B)),
    ("A&1", lambda A, B, C: A),
    ("A|0", lambda A, B, C: A),
])
def test_expression(expression, truth):
    for code in range(8):
        levels = levels_of(["A", "B", "C"], code)
        assert evaluate(expression, levels) == bool(truth(**levels)), levels


def test_bracketed_pin():
    assert evaluate("(TE_B)", {"TE_B": 1}) is True
    assert evaluate("(TE_B)", {"TE_B": 0}) is False


@pytest.mark.parametrize("expression", ["A&", "A|", "&A", "A)", "()", "!", "", "A^"])
def test_garbled_expression(expression):
    with pytest.raises(StateError):
        evaluate(expression, {"A": 1, "B": 0})


@pytest.mark.parametrize("expression", ["(A", "(A&B", "!(A|B"])
def test_unclosed_bracket(expression):
    with pytest.raises(StateError):
        evaluate(expression, {"A": 1, "B": 0})


@pytest.mark.parametrize("expression", ["A$B", "A-B", "A#"])
def test_unknown_character(expression):
    with pytest.raises(StateError):
        evaluate(expression, {"A": 1, "B": 0})


def test_pin_without_level():
    with pytest.raises(StateError, match="TE_B"):
        evaluate("A&TE_B", {"A": 1})


def test_ebufn_input_states():
    view = cell_view("sky130_fd_sc_hd__ebufn_2")
    assert pin_states(view, "A") == [{"TE_B": 0}, {"TE_B": 1}]
    assert pin_states(view, "TE_B") == [{"A": 0}, {"A": 1}]


def test_ebufn_output_only_off():
    view = cell_view("sky130_fd_sc_hd__ebufn_2")
    states = pin_states(view, "Z")
    assert states
    assert all(levels["TE_B"] == 1 for levels in states)
    assert sorted(levels["A"] for levels in states) == [0, 1]


def test_ebufn_plan():
    view = cell_view("sky130_fd_sc_hd__ebufn_2")
    assert view.measured == ["A", "TE_B", "Z"]
    rows = plan(view)
    assert [pin for pin, _ in rows] == ["A", "A", "TE_B", "TE_B", "Z", "Z"]
    assert [state_name(levels) for pin, levels in rows if pin == "Z"] == ["A=0,TE_B=1", "A=1,TE_B=1"]


def test_driven_output_not_measured():
    view = cell_view("sky130_fd_sc_hd__buf_8")
    assert view.measured == ["A"]
    assert pin_states(view, "A") == [{}]
    assert state_name({}) == "-"


def test_unknown_cell():
    with pytest.raises(StateError, match="nokit__buf_8"):
        cell_view("nokit__buf_8")


def test_output_never_off():
    view = cell_view("made_up_ebuf", {"inputs": ["A", "E"], "outputs": {"Z": "A"}, "three_state": {"Z": "E&!E"}})
    with pytest.raises(StateError, match="Z"):
        pin_states(view, "Z")


@pytest.mark.parametrize("pin", ["A", "B", "C"])
def test_gray_order(pin):
    view = cell_view("made_up_and3", MADE_UP)
    states = pin_states(view, pin)
    others = [name for name in MADE_UP["inputs"] if name != pin]

    assert len(states) == 4
    assert all(list(levels) == others for levels in states)
    assert {tuple(levels.values()) for levels in states} == set(itertools.product((0, 1), repeat=2))
    assert states[0] == dict.fromkeys(others, 0)
    for before, after in zip(states, states[1:]):
        assert sum(before[name] != after[name] for name in others) == 1


def test_gray_order_of_three_others():
    view = cell_view("made_up_and4", {"inputs": ["A", "B", "C", "D"], "outputs": {"X": "A&B&C&D"}})
    states = pin_states(view, "D")

    assert len({tuple(levels.values()) for levels in states}) == 8
    for before, after in zip(states, states[1:]):
        assert sum(before[name] != after[name] for name in "ABC") == 1
