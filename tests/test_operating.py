import shutil
from pathlib import Path

import pytest

from imprint_pins.graph import flatten
from imprint_pins.netlists import section_library
from imprint_pins.operating import (CURRENT, PROBE_OHMS, Bench, Decider, Levels, OperatingError, Session,
                                    driven_level, level_class, spice_node, voltages)
from imprint_pins.pads import representative
from imprint_pins.switchlevel import Hold, evaluate

CASES = Path(__file__).parent / "cases"
MODELS = Path("/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice")
SUPPLIES = {"VPWR": 3.3, "VCC": 1.8, "VGND": 0.0}
LEVELS = Levels((0.0, 1.8, 3.3), {1.8: 1.09, 3.3: 2.37}, 1.09)

needs_kit = pytest.mark.skipif(not MODELS.is_file() or shutil.which("ngspice") is None,
                               reason="the kit's models or ngspice are missing")


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    if not MODELS.is_file():
        pytest.fail(f"{MODELS} is missing")
    where = tmp_path_factory.mktemp("operating")
    section_library(MODELS, "tt", where / "models.lib")
    shutil.copyfile(CASES / "op_cells.spice", where / "cell.spice")
    (where / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    return where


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
def test_driven_sample_does_not_stand_for_its_cube(folder):
    # with the latch open, D=0 sets Q high and E=1 then pulls the pin down; D=1 leaves it undriven
    session, split = decider(folder, ["D", "E"], {"HLD_H_N": 1}, 20, name="open")
    with session:
        outcome = split.decide({})
    assert not outcome.undecided
    assert [cube for cube, level in outcome.driven] == [{"E": 1, "D": 0}]
    assert {"E": 1, "D": 1} in [cube for cube, _ in outcome.decided]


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
    monkeypatch.setenv("PATH", f"{tool.parent}:{__import__('os').environ['PATH']}")
    _, latch = bench(folder, "op_latch")
    with Session(latch, "P", ["D", "HLD_H_N", "E"], name="fails") as session:
        with pytest.raises(OperatingError, match="op_latch P cube D=1.*no convergence"):
            session.operating_point({"D": 1, "HLD_H_N": 1, "E": 1}, 0, ["Q"], "op_latch P cube D=1")


def test_ngspice_ending_early_fails(folder, tmp_path, monkeypatch):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\nexit 1\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{__import__('os').environ['PATH']}")
    _, latch = bench(folder, "op_latch")
    with Session(latch, "P", ["D", "HLD_H_N", "E"], name="ends") as session:
        with pytest.raises(OperatingError, match="ended"):
            session.operating_point({"D": 1, "HLD_H_N": 1, "E": 1}, 0, ["Q"], "op_latch P cube D=1")
