import os
import time
from itertools import product
from pathlib import Path

import pytest

from conftest import ROOT, require_pdk
from imprint_pins.graph import GraphError, flatten, side_inputs
from imprint_pins.switchlevel import evaluate, state_groups

CASES = ROOT / "tests" / "cases"
CORE = {"VPWR": 1, "VGND": 0}
PAD_RAILS = {**dict.fromkeys(["VCCD", "VCCHIB", "VDDA", "VDDIO", "VDDIO_Q", "VSWITCH"], 1),
             **dict.fromkeys(["VSSA", "VSSD", "VSSIO", "VSSIO_Q"], 0)}


def case(name, top=None):
    return flatten(CASES / f"{name}.spice", top or name)


def cell(top):
    return flatten(CASES / "switch_cells.spice", top)


def partition(groups):
    return sorted(sorted(tuple(sorted(combination.items())) for combination in group) for group in groups)


def each_once(groups, side):
    seen = [tuple(combination[port] for port in side) for group in groups for combination in group]
    return sorted(seen) == sorted(product((0, 1), repeat=len(side)))


# inverter chain

@pytest.mark.parametrize("circuit", [case("graph_chain"), cell("switch_chain_reversed")], ids=["forward", "reversed"])
@pytest.mark.parametrize("level", [0, 1])
def test_chain(circuit, level):
    values = evaluate(circuit, CORE, {"A": level})
    middle = "Xpair/mid" if "Xpair/mid" in values else "n2"
    assert (values["n1"], values[middle], values["Y"]) == (1 - level, level, 1 - level)


# transmission gate

@pytest.mark.parametrize("level", [0, 1])
def test_transmission_gate_passes(level):
    values = evaluate(case("graph_tgate"), CORE, {"EN": 1, "A": level})
    assert values["B"] == level
    assert values["en_n"] == 0


def test_transmission_gate_off():
    circuit = case("graph_tgate")
    assert evaluate(circuit, CORE, {"EN": 0, "A": 1})["B"] is None
    assert evaluate(circuit, CORE, {"EN": 0, "A": 1}, stored={"B": 0})["B"] == 0
    assert evaluate(circuit, CORE, {"EN": 0, "A": 0}, stored={"B": 1})["B"] == 1


def test_transmission_gate_enable_is_a_side_input():
    circuit = case("graph_tgate")
    assert side_inputs(circuit, list(CORE), "A") == ["EN"]
    groups = state_groups(circuit, CORE, "A", ["EN"], {})
    assert groups == [[{"EN": 0}], [{"EN": 1}]]


def test_gate_undecided_makes_the_channel_maybe():
    values = evaluate(case("graph_tgate"), CORE, {"A": 1})
    assert values["EN"] is None and values["B"] is None


# latch

@pytest.mark.parametrize("data", [0, 1])
@pytest.mark.parametrize("held", [0, 1])
def test_latch_holds(held, data):
    values = evaluate(case("graph_latch"), CORE, {"CLK": 0, "D": data, "A": 1}, stored={"q": held})
    assert (values["q"], values["QN"], values["Y"]) == (held, 1 - held, held)


def test_latch_stored_values_give_different_groups():
    circuit = case("graph_latch")
    low = state_groups(circuit, CORE, "A", ["D"], {"CLK": 0}, stored={"q": 0})
    high = state_groups(circuit, CORE, "A", ["D"], {"CLK": 0}, stored={"q": 1})
    assert low == [[{"D": 0}, {"D": 1}]]
    assert high == [[{"D": 0}], [{"D": 1}]]


@pytest.mark.parametrize("stored, levels", [({"q": 0}, [1, 0]), ({"q": 1, "nmid": 0}, [1, 1])])
def test_latch_stored_value_decides_the_nand(stored, levels):
    circuit = case("graph_latch")
    assert state_groups(circuit, CORE, "A", ["D"], {"CLK": 0}, stored=stored) == [[{"D": 0}, {"D": 1}]]
    assert [evaluate(circuit, CORE, {"CLK": 0, "D": 0, "A": pin}, stored=stored)["Y"] for pin in (0, 1)] == levels


def test_latch_stack_node_floats():
    # with qn low and a low the nand's stack node is cut off from both sides
    circuit = case("graph_latch")
    assert evaluate(circuit, CORE, {"CLK": 0, "D": 0, "A": 0}, stored={"q": 1})["nmid"] is None
    groups = state_groups(circuit, CORE, "A", ["D"], {"CLK": 0}, stored={"q": 1})
    assert groups == [[{"D": 0}], [{"D": 1}]]


@pytest.mark.parametrize("data", [0, 1])
def test_latch_written_over_a_weak_keeper(data):
    values = evaluate(case("graph_latch"), CORE, {"CLK": 1, "D": data, "A": 1},
                      stored={"q": 1 - data}, weak={"XBP", "XBN"})
    assert (values["q"], values["QN"]) == (data, 1 - data)


def test_latch_written_over_an_equal_keeper_is_a_fight():
    values = evaluate(case("graph_latch"), CORE, {"CLK": 1, "D": 0, "A": 1}, stored={"q": 1})
    assert values["q"] is None and values["Y"] is None


# undecided nodes

@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_equal_drivers_fight(first, second):
    values = evaluate(cell("switch_fight"), CORE, {"A": first, "B": second, "C": 0})
    assert values["Y"] is None


@pytest.mark.parametrize("level", [0, 1])
def test_agreeing_drivers(level):
    assert evaluate(cell("switch_fight"), CORE, {"A": level, "B": level, "C": 1})["Y"] == 1 - level


def test_undecided_combinations_stay_apart():
    # c only adds a weak 1, yet no two combinations merge because every one of them fights
    groups = state_groups(cell("switch_fight"), CORE, "A", ["B", "C"], {})
    assert [len(group) for group in groups] == [1, 1, 1, 1]
    assert [group[0] for group in groups] == [
        {"B": 0, "C": 0}, {"B": 1, "C": 0}, {"B": 1, "C": 1}, {"B": 0, "C": 1}]


def test_ring_that_never_settles():
    values = evaluate(cell("switch_ring"), CORE, {"A": 0}, stored={"r1": 0})
    assert [values[node] for node in ("r1", "r2", "r3")] == [None, None, None]


def test_ring_without_a_stored_level():
    values = evaluate(cell("switch_ring"), CORE, {"A": 0})
    assert [values[node] for node in ("r1", "r2", "r3")] == [None, None, None]


# ratioed logic

@pytest.mark.parametrize("top, strong", [("switch_ratio", 0), ("switch_ratio_mirror", 1)])
def test_weak_level_through_the_other_polarity(top, strong):
    circuit = cell(top)
    driving = 1 if strong == 0 else 0
    assert evaluate(circuit, CORE, {"A": driving})["Y"] == strong
    assert evaluate(circuit, CORE, {"A": 1 - driving})["Y"] == 1 - strong


def test_weak_pfet_pull_up_by_size():
    circuit = cell("switch_pseudo")
    assert evaluate(circuit, CORE, {"A": 1}, weak={"XP"})["Y"] == 0
    assert evaluate(circuit, CORE, {"A": 0}, weak={"XP"})["Y"] == 1


def test_pull_up_not_marked_weak_fights():
    assert evaluate(cell("switch_pseudo"), CORE, {"A": 1})["Y"] is None


def test_weak_against_weak_fights():
    assert evaluate(cell("switch_pseudo"), CORE, {"A": 1}, weak={"XP", "XN"})["Y"] is None


# grouping

def test_side_input_without_effect_collapses():
    circuit = cell("switch_nor")
    assert side_inputs(circuit, list(CORE), "A") == ["S1", "S2", "U"]
    assert state_groups(circuit, CORE, "A", ["U"], {"S1": 0, "S2": 0}) == [[{"U": 0}, {"U": 1}]]


@pytest.mark.parametrize("side", [["S1", "S2"], ["S2", "S1"]])
def test_two_side_inputs_that_matter(side):
    groups = state_groups(cell("switch_nor"), CORE, "A", side, {"U": 0})
    assert len(groups) == 4
    assert each_once(groups, side)


@pytest.mark.parametrize("side", [["S1", "S2", "U"], ["U", "S2", "S1"]])
def test_mixed_side_inputs(side):
    groups = state_groups(cell("switch_nor"), CORE, "A", side, {})
    assert len(groups) == 4
    assert all(len(group) == 2 for group in groups)
    assert partition(groups) == partition(state_groups(cell("switch_nor"), CORE, "A", ["S1", "S2", "U"], {}))
    assert all(len({(combination["S1"], combination["S2"]) for combination in group}) == 1 for group in groups)


def test_gray_code_order():
    groups = state_groups(cell("switch_nor"), CORE, "A", ["S1", "S2"], {"U": 0})
    assert [group[0] for group in groups] == [
        {"S1": 0, "S2": 0}, {"S1": 1, "S2": 0}, {"S1": 1, "S2": 1}, {"S1": 0, "S2": 1}]


# garbled input

@pytest.mark.parametrize("rails, levels, stored, words", [
    ({"VPWR": 1, "VGND": 0}, {"A": 2}, None, "input A is given level 2"),
    ({"VPWR": 1, "VGND": 0}, {"A": "1"}, None, "input A is given level '1'"),
    ({"VPWR": 1, "VGND": 0}, {"A": None}, None, "input A is given level None"),
    ({"VPWR": 1.8, "VGND": 0}, {"A": 1}, None, "rail VPWR is given level 1.8"),
    ({"VPWR": 1, "VDDX": 1}, {"A": 1}, None, "VDDX, given as a rail"),
    ({"VPWR": 1, "VGND": 0}, {"n1": 1}, None, "input n1 is not a port"),
    ({"VPWR": 1, "VGND": 0}, {"VGND": 1}, None, "input VGND is a rail"),
    ({"VPWR": 1, "VGND": 0}, {"A": 1}, {"nokit": 1}, "stored node nokit is not a node"),
    ({"VPWR": 1, "VGND": 0}, {"A": 1}, {"A": 1}, "stored node A is a rail or an input"),
    ({"VPWR": 1, "VGND": 0}, {"A": 1}, {"n1": 3}, "stored node n1 is given level 3"),
])
def test_garbled_evaluate(rails, levels, stored, words):
    with pytest.raises(GraphError, match=words):
        evaluate(case("graph_chain"), rails, levels, stored)


def test_garbled_weak_device():
    with pytest.raises(GraphError, match="nokit given as weak"):
        evaluate(case("graph_chain"), CORE, {"A": 1}, weak={"nokit"})


@pytest.mark.parametrize("pin, side, held, words", [
    ("n1", ["A"], {}, "n1 is not a port"),
    ("A", ["A"], {}, "side input A is also the pin or held"),
    ("A", ["EN", "EN"], {}, "listed twice"),
    ("A", ["EN"], {"EN": 1}, "side input EN is also the pin or held"),
    ("A", ["EN"], {"A": 1}, "pin A is held"),
    ("A", ["EN"], {"B": 2}, "input B is given level 2"),
])
def test_garbled_state_groups(pin, side, held, words):
    circuit = case("graph_chain") if pin == "n1" else case("graph_tgate")
    with pytest.raises(GraphError, match=words):
        state_groups(circuit, CORE, pin, side, held)


# xres4v2 from the kit

def test_xres4v2_groups():
    require_pdk()
    netlist = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_io" / "spice" / "sky130_fd_io.spice"
    circuit = flatten(netlist, "sky130_fd_io__top_xres4v2")
    started = time.monotonic()
    for pin in ("PAD", "INP_SEL_H"):
        side = side_inputs(circuit, list(PAD_RAILS), pin)
        groups = state_groups(circuit, PAD_RAILS, pin, side, {})
        print(f"\n{pin}: {len(groups)} groups over {' '.join(side)}")
        for group in groups:
            print("  " + " | ".join("".join(str(combination[port]) for port in side) for combination in group))
        assert each_once(groups, side)
        if pin == "PAD":
            assert side == ["ENABLE_H", "ENABLE_VDDIO", "EN_VDDIO_SIG_H", "FILT_IN_H", "INP_SEL_H"]
    print(f"xres4v2 groups in {time.monotonic() - started:.2f} s")
