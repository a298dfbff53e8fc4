import math
from dataclasses import replace

import numpy as np
import pytest

from conftest import ROOT, require_pdk, write_config
from imprint_pins import charge as charge_bench
from imprint_pins import resistor as resistor_bench
from imprint_pins.charge import settled_currents
from imprint_pins.curve import MeasureError
from imprint_pins.decks import PREAMBLE_STEP, Edges, Probe, render
from imprint_pins.graph import flatten
from imprint_pins.pads import combination_count, mode_table, pad_plan
from imprint_pins.rawfile import RawError
from imprint_pins.report import every_combination
from imprint_pins.runner import bench_edges, prepare, simulate
from imprint_pins.states import CellView
from imprint_pins.switchlevel import Hold, evaluate_steps

CASES = ROOT / "tests" / "cases"
RAILS = {"VPWR": 1, "VGND": 0, "VPB": 1, "VNB": 0}
OWN_HOLD = Hold("HLD", 0, ("OUT",))


# the pin's own latched level

def own_plan():
    pins = ["OUT", "HLD"]
    view = CellView("hold_own", pins, {}, {}, {pin: ("VPWR", "VGND") for pin in pins},
                    directions=dict.fromkeys(pins, "input"))
    table = mode_table("hold_own", {"held": {"HLD": 1, "OUT": 0}, "depth": 1, "order": ["HLD", "OUT@hold"],
                                    "hold": {"port": "HLD", "level": 0, "latched": ["OUT"]}})
    return pad_plan(view, table, flatten(CASES / "hold_own.spice", "hold_own"), RAILS, pins=["OUT"])


def held_rows(plan):
    return [row for row in plan.rows if row.pin == "OUT" and row.levels.get("HLD") == 0]


def test_own_latched_level_both_ways():
    plan = own_plan()
    assert plan.side["OUT"] == ["HLD"]
    assert [(row.state, row.preamble) for row in held_rows(plan)] == [
        ("HLD=0,OUT@hold=0", [{"HLD": 1, "OUT": 0}, {"HLD": 0, "OUT": 0}]),
        ("HLD=0,OUT@hold=1", [{"HLD": 1, "OUT": 1}, {"HLD": 0, "OUT": 1}]),
    ]

    # one combination out of hold, and two under it
    assert plan.combinations["OUT"] == 3
    assert every_combination(["HLD"], OWN_HOLD, "OUT") == 3


@pytest.mark.parametrize("before", [0, 1])
def test_own_latched_level_in_the_latch(before):
    row = held_rows(own_plan())[before]
    circuit = flatten(CASES / "hold_own.spice", "hold_own")

    # the pin swings low, high and low with the hold set, and the latch keeps the level from before
    steps = row.preamble + [{**row.levels, "OUT": level} for level in (0, 1, 0)]
    values = evaluate_steps(circuit, RAILS, steps, sized=True)
    assert (values["q"], values["qn"]) == (before, 1 - before)


@pytest.mark.parametrize("cube, pin, count", [
    ({"HLD": 0}, "OUT", 2),
    ({"HLD": 0}, None, 1),
    ({"HLD": 0, "OUT@hold": 1}, "OUT", 1),
    ({"HLD": 1}, "OUT", 1),
    ({}, "OUT", 3),
])
def test_own_latched_level_counted(cube, pin, count):
    assert combination_count(cube, ["HLD"], OWN_HOLD, pin) == count


def own_job(tmp_path, rows):
    config = write_config(tmp_path, [{"name": "hold_own", "netlist": str(CASES / "hold_own.spice"),
                                      "inputs": ["OUT", "HLD"], "outputs": {}, "related_power_pin": "VPWR",
                                      "related_ground_pin": "VGND"}], benches=["charge"])
    job = prepare(config)[0]
    probes = [Probe(index, row.pin, row.levels, 1.8, stored=row.stored, preamble=row.preamble)
              for index, row in enumerate(rows, start=1)]
    edges, step = bench_edges("charge", config, job.corner.header, probes)
    return replace(job, probes=probes, edges=edges, step=step)


def pwl(deck, index):
    line = next(line for line in deck.splitlines() if line.startswith(f"v{index} p{index} 0 "))
    numbers = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    return list(zip(numbers[::2], numbers[1::2]))


def test_own_latched_level_in_the_deck(tmp_path):
    job = own_job(tmp_path, held_rows(own_plan()))
    deck = render(job, job.extra["models"], job.extra["section"])
    first_edge = job.edges.edge(0)[0]
    for index, before in ((1, 0), (2, 1)):
        points = pwl(deck, index)
        ahead = [volts for time, volts in points if time < 2 * PREAMBLE_STEP]
        assert ahead and set(ahead) == {1.8 * before}

        # back at the bench's first level once the hold is set, ahead of the first edge
        settled = [volts for time, volts in points if 2 * PREAMBLE_STEP + job.edges.ramp <= time <= first_edge * (1 + 1e-8)]
        assert settled and set(settled) == {0.0}


def test_pin_preamble_ending_high_fails():
    edges = Edges(1e-10, 1e-9, lead=6e-9)
    with pytest.raises(Exception, match="not at 0 V"):
        edges.wave(1.8, head=[(0.0, 1.8)])


# static currents of a preamble's state

LEAK_PREAMBLE = dict(levels={"D": 0, "HLD": 0}, stored={"D@hold": 1}, preamble=[{"D": 1, "HLD": 1}, {"D": 1, "HLD": 0}])


def leak_run(tmp_path, bench, **fields):
    config = write_config(tmp_path, [{"name": "hold_leak", "netlist": str(CASES / "hold_leak.spice"),
                                      "inputs": ["A", "D", "HLD"], "outputs": {}, "related_power_pin": "VPWR",
                                      "related_ground_pin": "VGND"}], benches=["charge", "resistor"])
    job = next(job for job in prepare(config) if job.bench == bench)
    probe = replace(job.probes[0], index=1, pin="A", **fields)
    edges, step = bench_edges(bench, config, job.corner.header, [probe])
    job = replace(job, probes=[probe], edges=edges, step=step)
    operating = {}

    def run(deck):
        vectors, static = simulate(job.extra["folder"], deck, job.probes)
        operating.update(static)
        return vectors, static, True

    settings = {"charge": config["charge"], "resistor": {**config["resistor"], **config["charge"]}}[bench]
    rows, _, _ = (charge_bench if bench == "charge" else resistor_bench).run(job, run, settings)
    return rows, operating[1]


@pytest.mark.parametrize("bench", ["charge", "resistor"])
def test_static_currents_from_the_preamble_state(tmp_path, bench):
    require_pdk()
    rows, operating = leak_run(tmp_path, bench, **LEAK_PREAMBLE)

    # the operating point finds q low, so the switch off; the preamble wrote q high
    assert abs(operating[1]) < 1e-9
    ohms = 10e6
    for row in rows:
        assert row["static_source"] == "transient"
        assert row["static_high_na"] * 1e-9 == pytest.approx(1.8 / ohms, rel=0.01)
        assert abs(row["static_low_na"]) < 1e-3
        assert row["c_ff"] == pytest.approx(100.0, rel=0.01)


def test_static_currents_without_a_preamble(tmp_path):
    require_pdk()
    rows, operating = leak_run(tmp_path, "charge", levels={"D": 1, "HLD": 1}, stored={}, preamble=[])
    for row in rows:
        assert row["static_source"] == "op"
        assert row["static_high_na"] * 1e-9 == pytest.approx(operating[1])
        assert row["static_high_na"] * 1e-9 == pytest.approx(1.8 / 10e6, rel=0.01)


def settled_case(**changes):
    edges = Edges(1e-10, 1e-9, lead=0.0)
    time = np.linspace(0.0, edges.stop, 200)
    vectors = {"time": time, "i(v1)": np.full(time.size, -2e-7), **changes}
    return vectors, Probe(1, "A", {}, 1.8, preamble=[{"D": 1}]), edges


def test_settled_currents_and_sense():
    vectors, probe, edges = settled_case()
    assert settled_currents(vectors, probe, edges, None, "case") == pytest.approx((2e-7, 2e-7))
    assert settled_currents(vectors, probe, edges, (5e-8, 1e-7), "case") == pytest.approx((1.5e-7, 1e-7))


def test_settled_currents_missing_vector_fails():
    vectors, probe, edges = settled_case()
    del vectors["i(v1)"]
    with pytest.raises(RawError, match=r"vector i\(v1\) is not in the raw file"):
        settled_currents(vectors, probe, edges, None, "case")


def test_settled_currents_not_a_number_fails():
    vectors, probe, edges = settled_case()
    vectors["i(v1)"][:] = math.nan
    with pytest.raises(MeasureError, match="pin current is not a number"):
        settled_currents(vectors, probe, edges, None, "case")
