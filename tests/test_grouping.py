import math
from itertools import product

import pytest

from conftest import ROOT
from imprint_pins.graph import GraphError, flatten, side_inputs
from imprint_pins.pads import combination_count
from imprint_pins.report import every_combination
from imprint_pins.switchlevel import (FLOATING, PASSED_FRACTION, RATIO, SQUARE_SIEMENS, Hold, Scale, Support,
                                      cube_groups, evaluate, evaluate_steps, near_nodes)

CASES = ROOT / "tests" / "cases"
CORE = {"VPWR": 1, "VGND": 0}
IO = {"VDDIO": 1, "VSSIO": 0}
HOLD = Hold("HOLD", 0, ("D",))

LEAK_IN_STEPS = pytest.mark.xfail(strict=True, reason=(
    "HOLD and D change in one step here; with the pass gate listed ahead of the hold inverter, q is settled "
    "before hold_n, so the stored hold_n=0 lets the current D (or an unknown D) into the latch, and the result "
    "depends on the order of the netlist; cube_groups and the deck's preamble set the hold a step before the "
    "latched inputs move, which this case does not"))


def case(name, top=None):
    return flatten(CASES / f"{name}.spice", top or name)


def expanded(cube, names):
    free = [name for name in names if name not in cube]
    for levels in product((0, 1), repeat=len(free)):
        combined = {**cube, **dict(zip(free, levels))}
        yield tuple(combined[name] for name in names)


def shape(groups):
    return sorted((sorted(tuple(sorted(cube.items())) for cube in cubes), decided) for cubes, decided in groups)


def partition(groups, names):
    return sorted(sorted(level for cube in cubes for level in expanded(cube, names)) for cubes, _ in groups)


def covered_once(groups, names):
    seen = [level for cubes, _ in groups for cube in cubes for level in expanded(cube, names)]
    return sorted(seen) == list(product((0, 1), repeat=len(names)))


# side inputs past the near nodes

@pytest.mark.parametrize("depth", [0, 1, 2])
def test_side_input_past_the_near_nodes(depth):
    circuit = case("group_chain")
    assert side_inputs(circuit, list(CORE), "A") == ["S"]
    groups, evaluations = cube_groups(circuit, CORE, "A", ["S"], {}, depth=depth)
    assert groups == [([{}], True)]

    # one run with the pin left open to see whether the cell holds it, then low, high and low
    assert evaluations == 4


def test_side_input_within_the_near_nodes():
    groups, _ = cube_groups(case("group_chain"), CORE, "A", ["S"], {}, depth=3)
    assert shape(groups) == [([(("S", 0),)], True), ([(("S", 1),)], True)]


# two side inputs through a nand

REFERENCE = [[(0, 0), (0, 1), (1, 0)], [(1, 1)]]


@pytest.mark.parametrize("side", [["S1", "S2"], ["S2", "S1"]])
@pytest.mark.parametrize("order", [(), ("S1",), ("S2",), ("S2", "S1")])
def test_two_side_inputs_through_a_nand(side, order):
    groups, _ = cube_groups(case("group_nand"), CORE, "A", side, {}, order=order)
    assert len(groups) == 2
    assert all(decided for _, decided in groups)
    assert covered_once(groups, side)
    assert partition(groups, ["S1", "S2"]) == REFERENCE
    assert sum(len(cubes) for cubes, _ in groups) == 3


def test_first_split_follows_the_order():
    groups, _ = cube_groups(case("group_nand"), CORE, "A", ["S1", "S2"], {}, order=["S2"])
    assert shape(groups) == [([(("S1", 0), ("S2", 1)), (("S2", 0),)], True), ([(("S1", 1), ("S2", 1))], True)]


# transmission gate

def test_transmission_gate_enable_splits_the_pin():
    circuit = case("graph_tgate")
    side = side_inputs(circuit, list(CORE), "A")
    assert side == ["EN"]
    groups, _ = cube_groups(circuit, CORE, "A", side, {})
    assert shape(groups) == [([(("EN", 0),)], True), ([(("EN", 1),)], True)]


# latch under hold

@pytest.mark.parametrize("top, side, held, order", [
    pytest.param("group_latch", ["D", "HOLD"], {}, ("HOLD", "D@hold"), id="hold-first"),
    pytest.param("group_latch", ["D", "HOLD"], {}, (), id="data-first"),
    pytest.param("group_latch_reordered", ["D", "HOLD"], {}, ("HOLD", "D@hold"), id="reordered"),
    pytest.param("group_latch", ["D"], {"HOLD": 0}, ("D@hold",), id="held-hold-first"),
    pytest.param("group_latch", ["D"], {"HOLD": 0}, (), id="held-data-first"),
    pytest.param("group_latch_reordered", ["D"], {"HOLD": 0}, ("D@hold",), id="held-reordered"),
])
def test_latch_groups_by_the_level_before_the_hold(top, side, held, order):
    groups, _ = cube_groups(case("group_latch", top), CORE, "A", side, held, order=order, hold=HOLD)
    assert all(decided for _, decided in groups)
    homes = {0: set(), 1: set()}
    for index, (cubes, _) in enumerate(groups):
        for cube in cubes:
            if cube.get("HOLD", held.get("HOLD")) == 0:
                assert "D@hold" in cube
                homes[cube["D@hold"]].add(index)
    assert len(homes[0]) == 1 and len(homes[1]) == 1
    assert homes[0] != homes[1]


def held_partition(groups):
    """Each group's combinations of HOLD, D and, under hold, D@hold; '-' where D@hold means nothing."""
    found = []
    for cubes, decided in groups:
        combinations = set()
        for cube in cubes:
            for hold, data, before in product((0, 1), (0, 1), (0, 1)):
                if cube.get("HOLD", hold) != hold or cube.get("D", data) != data:
                    continue
                if hold == 0 and cube.get("D@hold", before) != before:
                    continue
                combinations.add((hold, data, before if hold == 0 else "-"))
        found.append((sorted(combinations), decided))
    return sorted(found)


def test_latch_cubes_under_hold_leave_the_data_free():
    groups, _ = cube_groups(case("group_latch"), CORE, "A", ["D", "HOLD"], {}, order=["HOLD", "D@hold"], hold=HOLD)
    assert held_partition(groups) == [
        ([(0, 0, 0), (0, 1, 0), (1, 0, "-")], True),
        ([(0, 0, 1), (0, 1, 1), (1, 1, "-")], True),
    ]

    # two levels of D out of hold, four of D and D@hold under it
    assert sum(combination_count(cube, ["D", "HOLD"], HOLD) for cubes, _ in groups for cube in cubes) == 6


@pytest.mark.parametrize("top", ["group_latch", pytest.param("group_latch_reordered", marks=LEAK_IN_STEPS)])
@pytest.mark.parametrize("before, now", [(0, 1), (1, 0), (0, None), (1, None)])
def test_latch_steps_keep_the_level_before_the_hold(top, before, now):
    last = {"HOLD": 0, "A": 1} if now is None else {"HOLD": 0, "D": now, "A": 1}
    values = evaluate_steps(case("group_latch", top), CORE, [{"HOLD": 1, "D": before, "A": 1}, last],
                            unknown=["D"] if now is None else (), sized=True)
    assert (values["q"], values["qn"], values["Y"]) == (before, 1 - before, before)


# undecided combinations

def test_equal_drivers_fight_by_size():
    circuit = case("group_fight")
    assert evaluate(circuit, CORE, {"A": 0, "B": 1, "C": 1}, sized=True)["Y"] is None
    assert evaluate(circuit, CORE, {"A": 0, "B": 1, "C": 0}, sized=True)["Y"] == 1


@pytest.mark.parametrize("side", [["B", "C"], ["C", "B"]])
def test_undecided_combination_runs_alone(side):
    groups, _ = cube_groups(case("group_fight"), CORE, "A", side, {})
    assert covered_once(groups, side)
    alone = [cubes for cubes, decided in groups if not decided]
    assert alone == [[{"B": 1, "C": 1}]]
    assert partition([group for group in groups if group[1]], ["B", "C"]) == [[(0, 0), (0, 1), (1, 0)]]


# sized drive

def test_pseudo_nmos_decided_by_size():
    circuit = case("switch_cells", "switch_pseudo")
    assert evaluate(circuit, CORE, {"A": 1}, sized=True)["Y"] == 0
    assert evaluate(circuit, CORE, {"A": 0}, sized=True)["Y"] == 1


@pytest.mark.parametrize("strong, fights", [("15", True), ("19", True), ("21", False), ("30", False)])
@pytest.mark.parametrize("side", ["pulldown", "pullup"])
def test_ratio_between_pull_up_and_pull_down(side, strong, fights):
    circuit = case("group_ratio", f"group_{side}_{strong}")
    winner = 0 if side == "pulldown" else 1
    against = {"A": 1 - winner}
    assert evaluate(circuit, CORE, against, sized=True)["Y"] == (None if fights else winner)
    assert evaluate(circuit, CORE, {"A": winner}, sized=True)["Y"] == 1 - winner
    assert evaluate(circuit, CORE, against)["Y"] is None


# unknown inputs

def test_unknown_input():
    circuit = case("switch_cells", "switch_nor")
    values = evaluate(circuit, CORE, {"A": 0, "S2": 0, "U": 0}, unknown=["S1"])
    assert values["Z"] is None and values["W"] == 1
    assert evaluate(circuit, CORE, {"A": 1, "S2": 0, "U": 0}, unknown=["S1"])["Z"] == 0


@pytest.mark.parametrize("levels, unknown, words", [
    ({"A": 0, "S1": 1}, ["S1"], "input S1 is given a level and left unknown"),
    ({"A": 0}, ["nokit"], "input nokit is not a port"),
    ({"A": 0}, ["VGND"], "input VGND is a rail"),
])
def test_garbled_unknown(levels, unknown, words):
    with pytest.raises(GraphError, match=words):
        evaluate(case("switch_cells", "switch_nor"), CORE, levels, unknown=unknown)


# floating nodes

@pytest.mark.parametrize("level", [0, 1])
def test_tristate_off_floats(level):
    circuit = case("group_tristate")
    assert evaluate(circuit, CORE, {"EN": 0, "A": level}, floating=True)["Y"] == FLOATING
    assert evaluate(circuit, CORE, {"EN": 0, "A": level}, sized=True, floating=True)["Y"] == FLOATING
    assert evaluate(circuit, CORE, {"EN": 0, "A": level})["Y"] is None
    assert evaluate(circuit, CORE, {"EN": 1, "A": level}, floating=True)["Y"] == 1 - level
    assert evaluate(circuit, CORE, {"A": level}, unknown=["EN"], floating=True)["Y"] is None


# near nodes and support

@pytest.mark.parametrize("depth, nodes", [
    (0, {"A"}),
    (1, {"A", "n1"}),
    (2, {"A", "n1", "Xpair/mid"}),
    (3, {"A", "n1", "Xpair/mid", "Y"}),
])
def test_near_nodes_along_a_chain(depth, nodes):
    assert set(near_nodes(case("graph_chain"), CORE, "A", depth)) == nodes


def test_near_nodes_take_the_gates_on_the_pin_channel():
    assert near_nodes(case("graph_tgate"), CORE, "A", 0) == ["A", "B", "EN", "en_n"]
    # S gates a device of a later stage, not one on A's own net, so it is no near node itself
    assert set(near_nodes(case("group_chain"), CORE, "A", 3)) == {"A", "n1", "n2", "Y", "nmid"}


@pytest.mark.parametrize("depth", [-1, 1.5, True, "1", None])
def test_garbled_depth(depth):
    with pytest.raises(GraphError, match="is not a whole number of stages"):
        near_nodes(case("graph_chain"), CORE, "A", depth)


def test_support():
    support = Support(case("group_chain"), CORE)
    assert support.of(["n1"]) == {"A"}
    assert support.of(["n1", "n2"]) == {"A"}
    assert support.of(["Y"]) == {"A", "S", "Y"}
    latch = Support(case("group_latch"), CORE)
    assert latch.of(["qn"]) == {"D", "HOLD"}


# garbled grouping

@pytest.mark.parametrize("side, held, order, words", [
    (["EN", "EN"], {}, (), "a side input is listed twice"),
    (["A", "EN"], {}, (), "side input A is also the pin or held"),
    (["EN"], {"EN": 1}, (), "side input EN is also the pin or held"),
    (["EN"], {}, ("nokit",), "splitting order names nokit, not a side input"),
    (["EN"], {}, ("B",), "splitting order names B, not a side input"),
    (["nokit"], {}, (), "input nokit is not a port"),
])
def test_garbled_cube_groups(side, held, order, words):
    with pytest.raises(GraphError, match=words):
        cube_groups(case("graph_tgate"), CORE, "A", side, held, order=order)


def test_cube_limit():
    circuit = case("group_fight")
    groups, _ = cube_groups(circuit, CORE, "A", ["B", "C"], {}, limit=3)
    assert sum(len(cubes) for cubes, _ in groups) == 3
    with pytest.raises(GraphError, match="splits into more than 2 cubes"):
        cube_groups(circuit, CORE, "A", ["B", "C"], {}, limit=2)


def test_no_steps():
    with pytest.raises(GraphError, match="no input steps"):
        evaluate_steps(case("group_latch"), CORE, [])


# combination counts

SIDE = ["D", "HOLD", "E"]


@pytest.mark.parametrize("cube, hold, count", [
    ({}, None, 8),
    ({"D": 0}, None, 4),
    ({"D": 0, "HOLD": 1, "E": 1}, None, 1),
    ({"HOLD": 0}, None, 4),
    ({}, HOLD, 12),
    ({"HOLD": 1}, HOLD, 4),
    ({"HOLD": 0}, HOLD, 8),
    ({"HOLD": 0, "D@hold": 1}, HOLD, 4),
    ({"HOLD": 0, "D": 1, "E": 0, "D@hold": 1}, HOLD, 1),
    ({"HOLD": 0}, Hold("HOLD", 0, ("D", "E")), 16),
    ({"HOLD": 0}, Hold("HOLD", 0, ("D", "Q")), 8),
    ({"HOLD": 0}, Hold("HOLD", 1, ("D",)), 4),
])
def test_combination_count(cube, hold, count):
    assert combination_count(cube, SIDE, hold) == count


@pytest.mark.parametrize("cube, latched, count", [
    ({"HOLD": 0, "D@hold": 1}, ("D", "E"), 8),
    ({"HOLD": 0, "E@hold": 1}, ("D", "E"), 8),
    ({"HOLD": 0, "D@hold": 1, "E@hold": 0}, ("D", "E"), 4),
    ({"HOLD": 0, "D": 0, "E": 1, "D@hold": 1}, ("D", "E"), 2),
    ({"HOLD": 0, "D": 0, "E": 1, "D@hold": 1, "E@hold": 0}, ("D", "E"), 1),
    ({"HOLD": 0, "D@hold": 0}, ("D", "Q"), 4),
    ({"HOLD": 1, "D@hold": 1}, ("D", "E"), 4),
])
def test_combination_count_naming_levels_before_the_hold(cube, latched, count):
    # the side inputs the cube leaves out and, under hold, the levels from before it that it does not name
    assert combination_count(cube, SIDE, Hold("HOLD", 0, latched)) == count


@pytest.mark.parametrize("depth, budget, decided", [(0, None, True), (1, 1, False)])
def test_whole_space_as_one_cube_under_hold(depth, budget, decided):
    groups, _ = cube_groups(case("group_latch"), CORE, "A", ["D", "HOLD"], {}, hold=HOLD, depth=depth, budget=budget)
    assert groups == [([{}], decided)]
    assert every_combination(["D", "HOLD"], HOLD) == 6


@pytest.mark.parametrize("depth, budget", [(0, None), (1, 1)])
def test_counts_of_a_cube_leaving_the_hold_free(depth, budget):
    groups, _ = cube_groups(case("group_latch"), CORE, "A", ["D", "HOLD"], {}, hold=HOLD, depth=depth, budget=budget)
    assert sum(combination_count(cube, ["D", "HOLD"], HOLD) for cubes, _ in groups for cube in cubes) == 6


# series stacks

def test_series_devices_add_resistances():
    scale = Scale(sized=True)
    single = SQUARE_SIEMENS["nfet"] * 2
    assert scale.through("nfet", 0, math.inf, single) == single
    assert scale.through("nfet", 0, single, single) == pytest.approx(single / 2)
    assert scale.through("nfet", 0, single / 2, single) == pytest.approx(single / 3)
    assert scale.through("nfet", 1, single, single) == pytest.approx(single / 2 * PASSED_FRACTION)


# every device of group_stack is W/L 2: an nfet drives 2 x 1e-4 = 2e-4 S and the pfet 2 x 4e-5 = 8e-5 S;
# three nfets in series drive 1 / (3 / 2e-4) = 6.67e-5 S, below the pfet, and neither side wins by RATIO 2
# (8e-5 < 1.33e-4 and 6.67e-5 < 1.6e-4), so Y fights; the stack's weakest device alone, 2e-4 S, would have
# beaten 1.6e-4 and decided 0, as one nfet still does
@pytest.mark.parametrize("top, pulled", [("group_stack_3", None), ("group_stack_1", 0)])
def test_series_stack_against_a_pull_up(top, pulled):
    circuit = case("group_stack", top)
    assert all(math.isclose(device.size, 2.0) for device in circuit.devices)
    nfet, pfet = 2 * SQUARE_SIEMENS["nfet"], 2 * SQUARE_SIEMENS["pfet"]
    stack = 1 / (3 / nfet)
    assert stack < pfet < nfet
    assert pfet <= RATIO * stack and stack <= RATIO * pfet < nfet

    assert evaluate(circuit, CORE, {"A": 1}, sized=True)["Y"] == pulled
    assert evaluate(circuit, CORE, {"A": 0}, sized=True)["Y"] == 1


# the cell drives the pin

DRIVER_SIDE = ["ENH", "IE_N", "OE", "OUT"]


def test_driven_cubes_are_not_split():
    circuit = case("pad_driver")
    assert side_inputs(circuit, list(IO), "PAD") == DRIVER_SIDE
    groups, _ = cube_groups(circuit, IO, "PAD", DRIVER_SIDE, {}, order=["OE", "OUT"])
    assert all(decided for _, decided in groups)
    assert covered_once(groups, DRIVER_SIDE)
    assert shape(groups) == [
        ([(("ENH", 0), ("IE_N", 0), ("OE", 0))], True),
        ([(("ENH", 0), ("IE_N", 1), ("OE", 0)), (("ENH", 1), ("IE_N", 1), ("OE", 0))], True),
        ([(("ENH", 1), ("IE_N", 0), ("OE", 0))], True),
        ([(("OE", 1), ("OUT", 0))], True),
        ([(("OE", 1), ("OUT", 1))], True),
    ]

    # with the pin open the pad holds it at OUT, while ENH and IE_N still reach the input buffer
    for level in (0, 1):
        values = evaluate(circuit, IO, {"OE": 1, "OUT": level}, unknown=["ENH", "IE_N"], sized=True, floating=True)
        assert values["PAD"] == level
    assert evaluate(circuit, IO, {"OE": 1, "OUT": 0, "PAD": 1}, unknown=["ENH", "IE_N"], sized=True)["in_n"] is None


def test_driven_cubes_form_one_group_per_level():
    groups, _ = cube_groups(case("pad_driver"), IO, "PAD", DRIVER_SIDE, {})
    driven = [group for group in groups if any(cube.get("OE") == 1 for cube in group[0])]
    assert [len(cubes) for cubes, _ in driven] == [4, 4]
    assert partition(driven, DRIVER_SIDE) == [
        [(enh, ie_n, 1, out) for enh, ie_n in product((0, 1), repeat=2)] for out in (0, 1)]
    assert covered_once(groups, DRIVER_SIDE)


# no split helps

@pytest.mark.parametrize("side, free", [(["S1", "S2", "S3"], "S3"), (["S3", "S1", "S2"], "S2")])
def test_stuck_cube_runs_with_an_input_free(side, free):
    groups, evaluations = cube_groups(case("group_stuck"), CORE, "A", side, {})
    assert covered_once(groups, side)
    assert not any(decided for _, decided in groups)
    cubes = [cube for cubes, _ in groups for cube in cubes]
    assert len(groups) == len(cubes) == 4
    assert all(set(cube) == set(side) - {free} for cube in cubes)

    # four runs a cube: the whole space, both halves of all three inputs tried at the top (24), the two
    # inputs left tried in each half (2 x 16), and the last tried in each quarter (4 x 8) before the
    # second split without help stops
    assert evaluations == 4 + 24 + 32 + 32


def test_two_stuck_splits_use_up_two_side_inputs():
    groups, evaluations = cube_groups(case("group_stuck"), CORE, "A", ["S1", "S2"], {"S3": 0})
    assert shape(groups) == [([(("S1", a), ("S2", b))], False) for a, b in product((0, 1), repeat=2)]
    assert evaluations == 4 + 16 + 16


# evaluation budget

@pytest.mark.parametrize("side", [["S1", "S2"], ["S2", "S1"]])
def test_budget_stops_the_split(side):
    circuit = case("group_nand")
    first, second = side
    full = cube_groups(circuit, CORE, "A", side, {})

    # the whole space takes four runs and trying the first input four more, since its low half decides;
    # the high half takes four when it comes up (12) and trying the second input four (16), and the last
    # quarter four (20)
    assert full == ([([{first: 0}, {first: 1, second: 0}], True), ([{first: 1, second: 1}], True)], 20)
    assert cube_groups(circuit, CORE, "A", side, {}, budget=4) == ([([{}], False)], 4)
    for budget in (5, 12):
        assert cube_groups(circuit, CORE, "A", side, {}, budget=budget) == (
            [([{first: 0}], True), ([{first: 1}], False)], 12)
    assert cube_groups(circuit, CORE, "A", side, {}, budget=13) == full


FOUR = ["S1", "S2", "S3", "S4"]


@pytest.mark.parametrize("side", [FOUR, FOUR[::-1]])
def test_budget_leaves_cubes_of_like_size(side):
    circuit = case("group_fanout")
    full, total = cube_groups(circuit, CORE, "A", side, {})

    # every side input sets a nand of its own, so the whole tree of 31 cubes runs, four runs each
    assert total == 31 * 4
    assert len(full) == 16 and all(decided for _, decided in full)
    for budget in range(1, total + 2, 3):
        groups, _ = cube_groups(circuit, CORE, "A", side, {}, budget=budget)
        sizes = [len(cube) for cubes, _ in groups for cube in cubes]
        assert max(sizes) - min(sizes) <= 1, budget
        assert covered_once(groups, side), budget

    groups, _ = cube_groups(circuit, CORE, "A", side, {}, budget=total - 36)
    assert sorted(len(cube) for cubes, _ in groups for cube in cubes) == [3] + [4] * 14
    assert [cubes for cubes, decided in groups if not decided] == [[{name: 1 for name in side[:3]}]]
    assert cube_groups(circuit, CORE, "A", side, {}, budget=total - 35) == (full, total)
