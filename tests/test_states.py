import itertools
import os
import re
from pathlib import Path

import pytest

from imprint_pins.states import StateError, cell_view, evaluate, pin_states, plan, state_name, unreachable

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
    assert [row.pin for row in rows] == ["A", "A", "TE_B", "TE_B", "Z", "Z"]
    assert [row.state for row in rows if row.pin == "Z"] == ["A=0,TE_B=1", "A=1,TE_B=1"]
    assert all(row.stored == {} and row.preamble == [] for row in rows)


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


MUX2I = "sky130_fd_sc_hd__mux2i_1"
A222OI = "sky130_fd_sc_hd__a222oi_1"
SDFXTP = "sky130_fd_sc_hd__sdfxtp_1"
SCAN_FLOP = {
    "inputs": ["CLK", "D", "SCD", "SCE"],
    "outputs": {"Q": "IQ"},
    "ff": {"state": "IQ", "inverted": "IQ_N", "clocked_on": "CLK", "next_state": "(D&!SCE) | (SCD&SCE)"},
}


def scan_next(D, SCD, SCE):
    return int(bool(SCD) if SCE else bool(D))


def pins_of_netlist(cell):
    netlist = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return words[2:]
    raise AssertionError(f"{netlist} has no subckt {cell}")


@pytest.mark.parametrize("cell", [MUX2I, A222OI, SDFXTP])
def test_catalogue_pins_are_netlist_ports(cell):
    view = cell_view(cell)
    ports = pins_of_netlist(cell)

    assert set(view.pins) <= set(ports)
    assert set(ports) - set(view.pins) == {"VGND", "VNB", "VPB", "VPWR"}
    assert all(view.supplies(pin) == ("VPWR", "VGND") for pin in view.pins)


@pytest.mark.parametrize("cell, pin, count", [
    (MUX2I, "A0", 4), (MUX2I, "A1", 4), (MUX2I, "S", 4),
    *[(A222OI, pin, 32) for pin in ("A1", "A2", "B1", "B2", "C1", "C2")],
    (SDFXTP, "D", 16), (SDFXTP, "SCD", 16), (SDFXTP, "SCE", 16), (SDFXTP, "CLK", 8),
])
def test_state_counts(cell, pin, count):
    rows = [row for row in plan(cell_view(cell)) if row.pin == pin]

    assert len(rows) == count
    assert len({row.state for row in rows}) == count


def test_plan_covers_measured_pins():
    assert [row.pin for row in plan(cell_view(SDFXTP))] == ["CLK"] * 8 + ["D"] * 16 + ["SCD"] * 16 + ["SCE"] * 16
    assert cell_view(SDFXTP).measured == ["CLK", "D", "SCD", "SCE"]
    assert len(plan(cell_view(MUX2I))) == 12
    assert len(plan(cell_view(A222OI))) == 192


@pytest.mark.parametrize("levels, y", [
    ({"A0": 0, "A1": 1, "S": 0}, 1),
    ({"A0": 0, "A1": 1, "S": 1}, 0),
    ({"A0": 1, "A1": 0, "S": 0}, 0),
    ({"A0": 1, "A1": 0, "S": 1}, 1),
    ({"A0": 1, "A1": 1, "S": 0}, 0),
    ({"A0": 0, "A1": 0, "S": 1}, 1),
])
def test_mux2i_function(levels, y):
    assert evaluate(cell_view(MUX2I).outputs["Y"], levels) == bool(y)


@pytest.mark.parametrize("high, y", [
    ("", 1),
    ("A1 A2", 0),
    ("B1 B2", 0),
    ("C1 C2", 0),
    ("A1 B1 C1", 1),
    ("A2 B2 C2", 1),
    ("A1 B2 C1 C2", 0),
    ("A2 B1 B2 C2", 0),
    ("A1 A2 B1 B2 C1 C2", 0),
])
def test_a222oi_function(high, y):
    levels = {pin: int(pin in high.split()) for pin in ("A1", "A2", "B1", "B2", "C1", "C2")}
    assert evaluate(cell_view(A222OI).outputs["Y"], levels) == bool(y)


def test_scan_flop_view():
    view = cell_view(SDFXTP)

    assert view.ff.state == "IQ"
    assert view.ff.inverted == "IQ_N"
    assert view.ff.clocked_on == "CLK"
    assert view.outputs == {"Q": "IQ"}
    for code in range(8):
        levels = levels_of(["D", "SCD", "SCE"], code)
        assert evaluate(view.ff.next_state, levels) == bool(scan_next(**levels)), levels
    assert cell_view(MUX2I).ff is None


def test_flop_state_name():
    rows = plan(cell_view(SDFXTP))
    names = {row.state for row in rows if row.pin == "D"}

    assert "CLK=0,SCD=0,SCE=1,IQ=1" in names
    assert "CLK=1,SCD=1,SCE=0,IQ=0" in names
    assert all(row.stored in ({"IQ": 0}, {"IQ": 1}) for row in rows)


@pytest.mark.parametrize("pin", ["D", "SCD", "SCE"])
def test_flop_gray_order(pin):
    rows = [row for row in plan(cell_view(SDFXTP)) if row.pin == pin]
    others = [name for name in SCAN_FLOP["inputs"] if name != pin]

    assert rows[0].levels == dict.fromkeys(others, 0) and rows[0].stored == {"IQ": 0}
    assert {(*row.levels.values(), row.stored["IQ"]) for row in rows} == set(itertools.product((0, 1), repeat=4))
    for before, after in zip(rows, rows[1:]):
        changes = sum(before.levels[name] != after.levels[name] for name in others)
        assert changes + (before.stored["IQ"] != after.stored["IQ"]) == 1


def test_plan_is_repeatable():
    first = [(row.pin, row.state, row.preamble) for row in plan(cell_view(SDFXTP))]
    second = [(row.pin, row.state, row.preamble) for row in plan(cell_view(SDFXTP))]
    assert first == second


def run_preamble(steps, pin, pin_level, next_state):
    """Levels and stored value after the steps, loading next_state at each rising clock edge."""
    levels = {pin: pin_level}
    stored = None
    edges = 0
    for step in steps:
        before = levels.get("CLK")
        levels.update(step)
        if before == 0 and levels["CLK"] == 1:
            stored = next_state(**{name: levels[name] for name in ("D", "SCD", "SCE")})
            edges += 1
    return levels, stored, edges


@pytest.mark.parametrize("pin", ["D", "SCD", "SCE"])
@pytest.mark.parametrize("stored", [0, 1])
def test_preamble_loads_stored_value(pin, stored):
    rows = [row for row in plan(cell_view(SDFXTP)) if row.pin == pin and row.stored == {"IQ": stored}]
    assert len(rows) == 8

    for row in rows:
        steps = row.preamble
        assert len(steps) == 4
        assert all(pin not in step for step in steps)
        assert steps[0]["CLK"] == 0
        assert steps[1] == {"CLK": 1}
        assert steps[2]["CLK"] == 1
        assert steps[-1] == {"CLK": row.levels["CLK"]}

        # the resting level of the measured pin must not matter
        for pin_level in (0, 1):
            levels, loaded, edges = run_preamble(steps, pin, pin_level, scan_next)
            assert edges == 1
            assert loaded == stored
            assert {name: levels[name] for name in row.levels} == row.levels


@pytest.mark.parametrize("pin, stored, first", [
    ("D", 0, {"CLK": 0, "SCD": 0, "SCE": 1}),
    ("D", 1, {"CLK": 0, "SCD": 1, "SCE": 1}),
    ("SCD", 0, {"CLK": 0, "D": 0, "SCE": 0}),
    ("SCD", 1, {"CLK": 0, "D": 1, "SCE": 0}),
    ("SCE", 0, {"CLK": 0, "D": 0, "SCD": 0}),
    ("SCE", 1, {"CLK": 0, "D": 1, "SCD": 1}),
])
def test_preamble_load_step(pin, stored, first):
    rows = [row for row in plan(cell_view(SDFXTP)) if row.pin == pin and row.stored == {"IQ": stored}]
    assert rows
    assert all(row.preamble[0] == first for row in rows)


def test_preamble_of_one_d_state():
    row = next(row for row in plan(cell_view(SDFXTP)) if row.pin == "D" and row.state == "CLK=0,SCD=0,SCE=1,IQ=1")
    assert row.preamble == [{"CLK": 0, "SCD": 1, "SCE": 1}, {"CLK": 1}, {"CLK": 1, "SCD": 0, "SCE": 1}, {"CLK": 0}]


def test_clock_states_hold_next_state():
    rows = [row for row in plan(cell_view(SDFXTP)) if row.pin == "CLK"]

    assert {tuple(row.levels.values()) for row in rows} == set(itertools.product((0, 1), repeat=3))
    for row in rows:
        assert row.stored == {"IQ": scan_next(**row.levels)}, row.state
        assert row.preamble == []


def made_up_flop(inputs, next_state):
    entry = {"inputs": inputs, "outputs": {"Q": "IQ"},
             "ff": {"state": "IQ", "inverted": "IQ_N", "clocked_on": "CLK", "next_state": next_state}}
    return cell_view("made_up_dff", entry)


@pytest.mark.parametrize("inputs", [["CLK", "D"], ["D", "CLK"]], ids=["clock_first", "clock_last"])
@pytest.mark.parametrize("next_state, truth", [("D", lambda D: D), ("!D", lambda D: 1 - D)], ids=["D", "not_D"])
def test_clock_states_of_made_up_flop(inputs, next_state, truth):
    view = made_up_flop(inputs, next_state)

    assert pin_states(view, "CLK") == [{"D": 0, "IQ": truth(0)}, {"D": 1, "IQ": truth(1)}]
    assert [(pin, state) for pin, state, _ in unreachable(view)] == [
        ("CLK", f"D=0,IQ={1 - truth(0)}"), ("CLK", f"D=1,IQ={1 - truth(1)}")]
    for _, state, reason in unreachable(view):
        levels = dict(part.split("=") for part in state.split(","))
        assert reason == f"the warm-up rise of CLK loads IQ={truth(int(levels['D']))} from next_state {next_state}"


def test_plain_flop_data_pin_fails():
    # with no second data input the stored value could only come through the measured D itself
    with pytest.raises(StateError, match="made_up_dff D: no levels of the other inputs load IQ=0"):
        plan(made_up_flop(["CLK", "D"], "D"))


def test_scan_flop_unreachable():
    rows = unreachable(cell_view(SDFXTP))

    assert len(rows) == 8
    for pin, state, reason in rows:
        assert pin == "CLK"
        levels = dict(part.split("=") for part in state.split(","))
        loaded = scan_next(int(levels["D"]), int(levels["SCD"]), int(levels["SCE"]))
        assert int(levels["IQ"]) == 1 - loaded
        assert reason == f"the warm-up rise of CLK loads IQ={loaded} from next_state (D&!SCE) | (SCD&SCE)"
    assert ("CLK", "D=1,SCD=0,SCE=0,IQ=0",
            "the warm-up rise of CLK loads IQ=1 from next_state (D&!SCE) | (SCD&SCE)") in rows


def test_combinational_unreachable():
    assert unreachable(cell_view(MUX2I)) == []
    assert unreachable(cell_view(A222OI)) == []
    assert unreachable(cell_view("sky130_fd_sc_hd__ebufn_2")) == [
        ("Z", "A=0,TE_B=0", "Z drives at these levels, its three_state TE_B being false"),
        ("Z", "A=1,TE_B=0", "Z drives at these levels, its three_state TE_B being false"),
    ]


def test_unpacking():
    pin, levels = plan(cell_view("sky130_fd_sc_hd__ebufn_2"))[0]
    assert (pin, levels) == ("A", {"TE_B": 0})
    with pytest.raises(StateError, match="stored value"):
        pin, levels = plan(cell_view(SDFXTP))[0]


def garbled(**changes):
    ff = dict(SCAN_FLOP["ff"])
    for key, value in changes.items():
        if value is None:
            del ff[key]
        else:
            ff[key] = value
    return {**SCAN_FLOP, "ff": ff}


@pytest.mark.parametrize("entry, key", [
    (garbled(clocked_on=None), "clocked_on"),
    (garbled(next_state=None), "next_state"),
    (garbled(state=None), "state"),
    (garbled(inverted=None), "inverted"),
    (garbled(next_state="(D&!SCE) | (SCD&SCX)"), "next_state"),
    (garbled(next_state="(D&!SCE) | (SCD&CLK)"), "next_state"),
    (garbled(next_state="(D&!SCE) | (SCD&"), "next_state"),
    (garbled(next_state=""), "next_state"),
    (garbled(clocked_on="CLK_N"), "clocked_on"),
    (garbled(clocked_on="!CLK"), "clocked_on"),
    (garbled(clocked_on=1), "clocked_on"),
    (garbled(state="D"), "state"),
    (garbled(inverted="IQ"), "inverted"),
    (garbled(inverted="IQ N"), "inverted"),
    (garbled(preset="SET_B"), "preset"),
    ({**SCAN_FLOP, "ff": "IQ"}, "ff"),
])
def test_garbled_ff(entry, key):
    with pytest.raises(StateError, match="^made_up_sdff: ff") as error:
        cell_view("made_up_sdff", entry)
    assert re.search(rf"\b{key}\b", str(error.value))


def test_whole_ff_accepted():
    assert cell_view("made_up_sdff", garbled()).ff == cell_view(SDFXTP).ff


@pytest.mark.parametrize("next_state, stray", [("(D&!SCE) | (SCD&SCX)", "SCX"), ("D&CLK", "CLK"), ("(D&!SCE) | (IQ&SCE)", "IQ")])
def test_next_state_stray_name(next_state, stray):
    with pytest.raises(StateError, match=f"made_up_sdff: ff next_state names {stray}, which is not an input other than CLK"):
        cell_view("made_up_sdff", garbled(next_state=next_state))
