import os
import shutil
from pathlib import Path

import pytest

from imprint_pins.graph import flatten
from imprint_pins.netlists import section_library
from imprint_pins.operating import (CURRENT, OPERATING_POINTS, PROBE_OHMS, Bench, Decider, Levels, OperatingError,
                                    Outcome, Session, driven_level, level_class, spice_node, voltages)
from imprint_pins.pads import PadError, merged, mode_table, pad_plan, representative, split_on_hold
from imprint_pins.report import check_groups, group_lines, groups_file_lines, number, operating_words
from imprint_pins.states import CellView
from imprint_pins.switchlevel import Hold, evaluate

CASES = Path(__file__).parent / "cases"
MODELS = Path("/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice")
SUPPLIES = {"VPWR": 3.3, "VCC": 1.8, "VGND": 0.0}
LEVELS = Levels((0.0, 1.8, 3.3), {1.8: 1.09, 3.3: 2.37}, 1.09)

# a missing kit or ngspice fails these tests rather than skipping them
needs_kit = pytest.mark.usefixtures("kit")


@pytest.fixture(scope="module")
def kit():
    if not MODELS.is_file() or shutil.which("ngspice") is None:
        pytest.fail(f"the kit's models ({MODELS}) or ngspice are missing")


def case_folder(factory, name, netlist):
    """A folder with the tt models, a case netlist as cell.spice and the runner's ngspice settings."""
    if not MODELS.is_file():
        pytest.fail(f"{MODELS} is missing")
    where = factory.mktemp(name)
    section_library(MODELS, "tt", where / "models.lib")
    shutil.copyfile(CASES / netlist, where / "cell.spice")
    (where / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    return where


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return case_folder(tmp_path_factory, "operating", "op_cells.spice")


def bench(folder, cell, options="method=gear gmin=1e-10"):
    circuit = flatten(CASES / "op_cells.spice", cell)
    related = {port: ("VCC" if port == "A" else "VPWR", "VGND") for port in circuit.ports}
    return circuit, Bench(folder, cell, circuit.ports, SUPPLIES, related, options, 25, "tt")


# voltage classes

def test_passed_level_differs_from_full():
    assert level_class(3.29, LEVELS) == ("full", 3.3)
    assert level_class(2.4, LEVELS) == ("passed", 3.3)
    assert level_class(0.01, LEVELS) == ("full", 0.0)
    assert level_class(1.79, LEVELS) == ("full", 1.8)


def test_close_levels_share_a_class():
    assert level_class(1.08, LEVELS) == level_class(1.1, LEVELS)
    assert level_class(1.08, LEVELS) != ("full", 1.8)


def test_level_between_classes():
    assert level_class(0.6, LEVELS) == ("between", None)
    assert level_class(2.9, LEVELS) == ("between", None)


# driven pins

def test_driven_just_past_the_limit():
    limit = 3.3 / PROBE_OHMS
    assert driven_level(limit * 1.01, 0.0, 3.3) == 1
    assert driven_level(limit * 0.99, 0.0, 3.3) is None
    assert driven_level(0.0, -limit * 1.01, 3.3) == 0
    assert driven_level(0.0, -limit * 0.99, 3.3) is None


def test_pulled_both_ways_is_not_driven():
    limit = 3.3 / PROBE_OHMS
    assert driven_level(2 * limit, -3 * limit, 3.3) is None
    assert driven_level(3 * limit, -2 * limit, 3.3) is None


# node names

def test_node_names():
    assert spice_node("Xopath_q0/pd_h<3>") == "x1.xopath_q0.pd_h<3>"
    assert spice_node("net7") == "x1.net7"
    assert spice_node("vdd", global_nets=("vdd",)) == "vdd"


def test_garbled_raw_fails(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_bytes(b"Title: x\nPlotname: Operating Point\nNo. Variables: 2\nNo. Points: 1\nVariables:\n"
                    b"\t0\tv(x1.a)\tvoltage\n\t1\tv(x1.b)\tvoltage\nValues:\n0\t1.0\n\tgarbled\n")
    with pytest.raises(OperatingError, match="op.raw"):
        voltages(raw, "Operating Point", ["a", "b"], "cube X=1", spice_node)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(OperatingError, match="missing"):
        voltages(tmp_path / "op.raw", "Operating Point", ["a"], "cube X=1", spice_node)


def test_missing_node_fails(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_bytes(b"Title: x\nPlotname: Operating Point\nNo. Variables: 1\nNo. Points: 1\nVariables:\n"
                    b"\t0\tv(x1.a)\tvoltage\nValues:\n0\t1.0\n")
    with pytest.raises(OperatingError, match="no voltage of b"):
        voltages(raw, "Operating Point", ["a", "b"], "cube X=1", spice_node)


# ngspice runs

@needs_kit
@pytest.mark.parametrize("level, expected", [(1, ("full", 3.3)), (0, ("full", 0.0))])
def test_level_shifter_decided_by_operating_points(folder, level, expected):
    circuit, shifter = bench(folder, "op_shifter")
    rails = {"VPWR": 1, "VCC": 1, "VGND": 0}
    assert evaluate(circuit, rails, {"A": level, "P": 0}, sized=True)["Y"] is None
    with Session(shifter, "P", ["A"], name=f"shifter{level}") as session:
        values = session.operating_point({"A": level}, 0, ["Y", "X"], "A")
        levels = session.reference_levels(values)
    assert level_class(values["Y"], levels) == expected


@needs_kit
def test_passed_node_read_by_its_hierarchical_name(folder):
    _, latch = bench(folder, "op_latch")
    with Session(latch, "P", ["D", "HLD_H_N", "E"], name="passed") as session:
        values = session.operating_point({"D": 1, "HLD_H_N": 1, "E": 1}, 0, ["node<1>", "Q"], "passed")
        levels = session.reference_levels(values)
    assert level_class(values["node<1>"], levels) == ("passed", 3.3)
    assert level_class(values["Q"], levels) == ("full", 0.0)


@needs_kit
@pytest.mark.parametrize("before, now", [(1, 0), (0, 1)])
def test_latch_under_hold_reads_back_what_was_written(folder, before, now):
    _, latch = bench(folder, "op_latch")
    hold = Hold("HLD_H_N", 0, ("D",))
    with Session(latch, "P", ["D", "HLD_H_N", "E"], hold=hold, name=f"latch{before}") as session:
        low, high = session.held({"D": now, "HLD_H_N": 0, "E": 1}, {"D": before}, ["M", "Q"], "latch")
        levels = session.reference_levels(low)
    assert level_class(low["M"], levels) == ("full", 3.3 * before)
    assert level_class(high["Q"], levels) == ("full", 3.3 * (1 - before))
    # a latched 0 turns the pull-down of P on
    assert driven_level(low[CURRENT], high[CURRENT], 3.3) == (0 if before == 0 else None)


def decider(folder, side, held, limit, hold=None, name="split"):
    circuit, latch = bench(folder, "op_latch")
    rails = {"VPWR": 1, "VGND": 0}
    session = Session(latch, "P", side + list(held), hold=hold, name=name)
    return session, Decider(session, circuit, rails, "P", side, held, hold, 1, limit,
                            lambda cube: representative(cube, side, held, hold))


@needs_kit
@pytest.mark.xfail(strict=True, reason="listed miss: in an operating point the closed latch follows D through "
                   "the off transmission gate's leakage, so D is split on as well")
def test_split_on_the_input_that_moves_the_key(folder):
    # with the latch closed D reaches nothing near the pin, and E moves the stack node under it
    session, split = decider(folder, ["D", "E"], {"HLD_H_N": 0}, 20)
    with session:
        outcome = split.decide({})
    cubes = sorted(tuple(sorted(cube.items())) for cube, _ in outcome.decided + outcome.driven)
    assert not outcome.undecided
    assert cubes == [(("E", 0),), (("E", 1),)]


@needs_kit
@pytest.mark.xfail(strict=True, reason="listed miss (design review W1): G falls only where A and B are both high, "
                   "and a flip of one input at a time from the sample A=0, B=0 never shows it, so the cube is decided "
                   "whole")
def test_joint_inputs_need_both_flips(folder):
    circuit, joint = bench(folder, "op_joint")
    side = ["A", "B"]
    with Session(joint, "P", side, name="joint") as session:
        split = Decider(session, circuit, {"VPWR": 1, "VGND": 0}, "P", side, {}, None, 1, 20,
                        lambda cube: representative(cube, side, {}, None))
        outcome = split.decide({})
    keys = {found for _, found in outcome.decided}
    assert not outcome.undecided
    assert len(keys) == 2


@needs_kit
def test_driven_sample_does_not_stand_for_its_cube(folder):
    # with the latch open, D=0 sets Q high and E=1 then pulls the pin down; D=1 leaves it undriven
    session, split = decider(folder, ["D", "E"], {"HLD_H_N": 1}, 20, name="open")
    with session:
        outcome = split.decide({})
    assert not outcome.undecided
    assert [cube for cube, level in outcome.driven] == [{"E": 1, "D": 0}]
    assert {"E": 1, "D": 1} in [cube for cube, _ in outcome.decided]


@needs_kit
def test_latch_written_by_the_preamble_does_not_drive(folder):
    # the smallest case of PAD under hold in run gpiov2_tt: a plain operating point at the final levels lets the
    # closed latch follow D and drives the pin, while the transient that writes D=1 first leaves it undriven
    hold = Hold("HLD_H_N", 0, ("D",))
    session, split = decider(folder, ["D", "E", "HLD_H_N"], {}, 20, hold=hold, name="written")
    with session:
        found = split.measure({"HLD_H_N": 0, "D": 0, "E": 1, "D@hold": 1})
        low = session.operating_point({"D": 0, "HLD_H_N": 0, "E": 1}, 0, ["Q"], "plain low")
        high = session.operating_point({"D": 0, "HLD_H_N": 0, "E": 1}, 1, ["Q"], "plain high")
    assert found[0] == "op"
    assert driven_level(low[CURRENT], high[CURRENT], 3.3) == 0


@needs_kit
def test_count_just_reached_leaves_the_cube_undecided(folder):
    session, split = decider(folder, ["D", "E"], {"HLD_H_N": 1}, 100, name="count")
    with session:
        split.decide({})
    needed = split.spent()
    session, short = decider(folder, ["D", "E"], {"HLD_H_N": 1}, needed - 1, name="short")
    with session:
        outcome = short.decide({})
    assert outcome.undecided and short.spent() == needed - 1
    session, enough = decider(folder, ["D", "E"], {"HLD_H_N": 1}, needed, name="enough")
    with session:
        outcome = enough.decide({})
    assert not outcome.undecided and enough.spent() == needed


FAILING_NGSPICE = """#!/usr/bin/env python3
import sys
for line in sys.stdin:
    words = line.split()
    if words[:1] == ["echo"]:
        print(" ".join(words[1:]), flush=True)
    elif words[:1] == ["op"]:
        print("Error: no convergence in the operating point", flush=True)
    elif words[:1] == ["quit"]:
        break
"""


def test_failed_operating_point_names_the_cube(folder, tmp_path, monkeypatch):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(FAILING_NGSPICE)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")
    _, latch = bench(folder, "op_latch")
    with Session(latch, "P", ["D", "HLD_H_N", "E"], name="fails") as session:
        with pytest.raises(OperatingError, match="op_latch P cube D=1.*no convergence"):
            session.operating_point({"D": 1, "HLD_H_N": 1, "E": 1}, 0, ["Q"], "op_latch P cube D=1")


def test_ngspice_ending_early_fails(folder, tmp_path, monkeypatch):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\nexit 1\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")
    _, latch = bench(folder, "op_latch")
    with Session(latch, "P", ["D", "HLD_H_N", "E"], name="ends") as session:
        with pytest.raises(OperatingError, match="ended"):
            session.operating_point({"D": 1, "HLD_H_N": 1, "E": 1}, 0, ["Q"], "op_latch P cube D=1")


# planning with operating points

PAD_RELATED = {"A": ("VCC", "VGND"), "E": ("VPWR", "VGND"), "P": ("VPWR", "VGND")}
PAD_RAILS = {"VPWR": 1, "VCC": 1, "VGND": 0}
PAD_DOMAINS = {"VPWR": 3.3, "VCC": 1.8, "VGND": 0.0, "A": 1.8, "E": 3.3, "P": 3.3}

# a budget of one evaluation leaves the whole space of A and E one undecided cube at switch level
PAD_TABLE = {"held": {"A": 0, "E": 0, "P": 0}, "depth": 1, "budget": 1}


@pytest.fixture(scope="module")
def pad_folder(tmp_path_factory):
    return case_folder(tmp_path_factory, "op_pad", "op_pad.spice")


def pad_case(folder, sample="every", states=None, **table):
    circuit = flatten(CASES / "op_pad.spice", "op_pad")
    pad = Bench(folder, "op_pad", circuit.ports, SUPPLIES, PAD_RELATED, "method=gear gmin=1e-10", 25, "tt")
    view = CellView("op_pad", ["A", "E", "P"], {}, {}, PAD_RELATED,
                    directions={"A": "input", "E": "input", "P": "inout"})
    started = []

    def operating():
        started.append(pad)
        return pad

    plan = pad_plan(view, mode_table("op_pad", {**PAD_TABLE, **table}), circuit, PAD_RAILS, pins=["P"],
                    sample=sample, states=states, domains=PAD_DOMAINS, operating=operating)
    return plan, started


def pin_sampled(plan):
    return [line for line in plan.sampled if line.startswith("P: ")]


@needs_kit
def test_plan_decides_an_undecided_cube_by_operating_points(pad_folder):
    plan, _ = pad_case(pad_folder)
    tally = plan.operating["P"]
    assert (tally.switch, tally.decided, tally.driven, tally.undecided, tally.points) == (0, 3, 1, 0, 4)
    assert tally.analyses == 8 and tally.seconds > 0
    assert [(state, reason) for state, _, reason in plan.groups["P"]] == [
        ("A=0,E=0", ""), ("A=1,E=0", ""), ("A=0,E=1", ""), ("A=1,E=1", "driven by the pad in its operating points")]
    assert [row.state for row in plan.rows] == ["A=0,E=0", "A=1,E=0", "A=0,E=1"]
    assert plan.combinations["P"] == 4
    assert pin_sampled(plan) == []

    # the report and the groups file give the counts on one line each
    groups = check_groups(plan, ["P"], "op_pad", "tt")
    assert group_lines(groups, plan, "groups.md")[-1] == "| P | 0 | 3 | 1 | 0 | 4 | 8 | " + number(tally.seconds) + " |"
    words = groups_file_lines(groups, plan, "op_pad at tt", "report.md")
    assert operating_words(tally) in words
    assert operating_words(tally).startswith("0 cubes were decided at switch level and 3 by operating points, 1 are "
                                             "driven and 0 still undecided after 4 operating points (8 analyses")


@needs_kit
def test_driven_cube_is_listed_not_planned(pad_folder):
    plan, _ = pad_case(pad_folder)
    assert ("P", "A=1,E=1", "driven: its operating points find the pad holding P at 0 in this combination, so "
                            "there is nothing to measure") in plan.listed
    assert "A=1,E=1" not in [row.state for row in plan.rows]


@needs_kit
def test_operating_points_just_spent_leave_the_pad_sampled(pad_folder):
    plan, _ = pad_case(pad_folder, operating_points=3)
    tally = plan.operating["P"]
    assert (tally.decided, tally.driven, tally.undecided, tally.points) == (2, 0, 1, 3)
    assert pin_sampled(plan) == ["P: one run stands for 2 combinations undecided after 3 operating points"]
    assert plan.groups["P"][-1] == ("A=0,E=1", ["E=1"],
                                    "undecided after 3 operating points, so one run stands for its 2 combinations")

    # one more decides every cube
    plan, _ = pad_case(pad_folder, operating_points=4)
    assert plan.operating["P"].undecided == 0 and pin_sampled(plan) == []


LOGGING_NGSPICE = """#!/bin/sh
touch "{mark}"
exit 1
"""


def test_listed_sample_starts_no_session(pad_folder, tmp_path, monkeypatch):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    mark = tmp_path / "started"
    tool.write_text(LOGGING_NGSPICE.format(mark=mark))
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")
    plan, started = pad_case(pad_folder, sample="listed", states={"P": ["A=0,E=0"]})
    assert [row.state for row in plan.rows] == ["A=0,E=0"]
    assert not started and not mark.exists() and plan.operating == {}

    # every combination does start one, so the stand-in is seen
    with pytest.raises(PadError, match="op_pad P: operating points failed: .*ngspice ended"):
        pad_case(pad_folder)
    assert mark.exists()


def test_equal_keys_merge_and_driven_cubes_go_by_level():
    first, second = ("op", (("full", 0.0),), (("full", 3.3),)), ("op", (("full", 0.0),), (("passed", 3.3),))
    outcomes = [Outcome(decided=[({"A": 0}, first), ({"A": 1}, second)], driven=[({"E": 1}, 0)]),
                Outcome(decided=[({"B": 0}, first)], driven=[({"E": 0}, 1), ({"F": 1}, 0)], undecided=[{"C": 1}])]
    groups, driven, undecided = merged(outcomes)
    assert groups == [[{"A": 0}, {"B": 0}], [{"A": 1}]]
    assert driven == [(0, [{"E": 1}, {"F": 1}]), (1, [{"E": 0}])]
    assert undecided == [{"C": 1}]


@pytest.mark.parametrize("points, words", [(-1, "operating_points -1"), (True, "operating_points True"),
                                           ("400", "operating_points '400'")])
def test_garbled_operating_points(points, words):
    with pytest.raises(PadError, match=words):
        mode_table("op_pad", {**PAD_TABLE, "operating_points": points})


def test_operating_points_default():
    assert mode_table("op_pad", PAD_TABLE).operating_points == OPERATING_POINTS
    assert mode_table("sky130_fd_io__top_gpiov2").operating_points == 40


def test_cube_leaving_the_hold_free_is_split_on_it():
    hold = Hold("H", 0, ("D",))
    assert split_on_hold([{"A": 1}, {"H": 0}], ["A", "H", "D"], hold) == [{"A": 1, "H": 0}, {"A": 1, "H": 1}, {"H": 0}]
    assert split_on_hold([{"A": 1}], ["A", "D"], hold) == [{"A": 1}]
