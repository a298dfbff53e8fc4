import io
import os
import shutil
import subprocess
import sys
from dataclasses import replace

import pandas as pd
import pytest

from conftest import ROOT, require_pdk, write_config
from imprint_pins.charge import predicted
from imprint_pins.curve import probe_vectors
from imprint_pins.compare import bench_gate
from imprint_pins.rawfile import read_raw
from imprint_pins.runner import RunError, cached, characterise


def figures(frame, pin="A"):
    rows = frame[frame.pin == pin].set_index("edge")
    return {edge: rows.loc[edge] for edge in ("rise", "fall")}


def test_linear_capacitor(tmp_path):
    require_pdk()
    config = write_config(tmp_path, [{
        "name": "cap100f", "netlist": str(ROOT / "tests/cases/cap100f.spice"), "inputs": ["A"], "outputs": {},
        "related_power_pin": "VPWR", "related_ground_pin": "VGND",
    }])
    _, frame = characterise(config, log=lambda text: None)

    for edge, row in figures(frame).items():
        for column in ("c_ff", "c1_ff", "c2_ff"):
            assert row[column] == pytest.approx(100.0, rel=0.01), (edge, column)


def test_switched_capacitor_split(tmp_path):
    require_pdk()
    config = write_config(tmp_path, [{
        "name": "capswitch", "netlist": str(ROOT / "tests/cases/capswitch.spice"), "inputs": ["A"], "outputs": {},
        "related_power_pin": "VPWR", "related_ground_pin": "VGND",
    }])
    _, frame = characterise(config, log=lambda text: None)
    rise, fall = figures(frame)["rise"], figures(frame)["fall"]

    # 100 fF below 0.9 V, 200 fF above it, both edges
    assert rise["c_ff"] == pytest.approx(150.0, rel=0.01)
    assert fall["c_ff"] == pytest.approx(150.0, rel=0.01)
    assert rise["c1_ff"] == pytest.approx(100.0, rel=0.01)
    assert rise["c2_ff"] == pytest.approx(200.0, rel=0.01)
    assert fall["c1_ff"] == pytest.approx(200.0, rel=0.01)
    assert fall["c2_ff"] == pytest.approx(100.0, rel=0.01)


def case_cell(name):
    return {"name": name, "netlist": str(ROOT / f"tests/cases/{name}.spice"), "inputs": ["A"], "outputs": {},
            "related_power_pin": "VPWR", "related_ground_pin": "VGND"}


def test_settle_window_grows(tmp_path):
    require_pdk()
    config = write_config(tmp_path, [case_cell("slow_rc")], charge={"settle_doublings": 4})
    _, frame = characterise(config, log=lambda text: None)

    # 100 fF behind 100 kohm is a 10 ns tail against a first window of 6.7 ns
    for edge, row in figures(frame).items():
        assert row["window_ns"] > 2 * 40 * 0.1 / 0.6, edge
        assert row["c_ff"] == pytest.approx(200.0, rel=0.01), edge


def test_settle_window_limit(tmp_path):
    require_pdk()
    config = write_config(tmp_path, [case_cell("slow_rc")], charge={"settle_doublings": 0})
    with pytest.raises(RunError, match="still to come"):
        characterise(config, log=lambda text: None)


def test_one_microsecond_tail(tmp_path):
    require_pdk()
    config = write_config(tmp_path, [case_cell("tail_1us")])
    _, frame = characterise(config, log=lambda text: None)

    # 100 fF at the pin reads 100.7 fF if the tail behind 10 Mohm is cut off
    for edge, row in figures(frame).items():
        assert row["c_ff"] == pytest.approx(200.0, rel=0.01), edge
        assert row["window_ns"] > 1000.0, edge


def test_capacitor_beside_leak(tmp_path):
    require_pdk()
    config = write_config(tmp_path, [case_cell("cap_leak")])
    _, frame = characterise(config, log=lambda text: None)

    for edge, row in figures(frame).items():
        assert row["c_ff"] == pytest.approx(100.0, rel=0.01), edge
        assert row["window_ns"] == pytest.approx(40 * 0.1 / 0.6, rel=1e-6), edge
        assert 0 < row["correction_pct"] < 10, edge


def test_second_simulation_at_one_picosecond(tmp_path):
    require_pdk()
    cell = [{"name": "sky130_fd_sc_hd__ebufn_2"}]
    _, coarse = characterise(write_config(tmp_path, cell, run="coarse"), log=lambda text: None)
    # a 1 ps step takes about 34,400 time points here, over the default count limit
    _, fine = characterise(write_config(tmp_path, cell, run="fine", charge={"step_ns": 0.001, "max_points": 50000}),
                           log=lambda text: None)
    key = ["pin", "state", "edge"]
    coarse = coarse.set_index(key).sort_index()
    fine = fine.set_index(key).sort_index()

    # the three-state output with the driver off has the slowest internal node of the cell
    row = ("Z", "A=0,TE_B=1")
    for edge in ("rise", "fall"):
        for column in ("c_ff", "c1_ff", "c2_ff"):
            assert coarse.loc[row + (edge,), column] == pytest.approx(fine.loc[row + (edge,), column], rel=0.01)


def both_benches(tmp_path, name, ohms=None, cpred=None):
    cell = {**case_cell(name), **({"cpred": cpred} if cpred else {})}
    return write_config(tmp_path, [cell], benches=["charge", "resistor"], resistor={"ohms": ohms} if ohms else None)


def test_one_picofarad_in_both_benches(tmp_path):
    require_pdk()
    _, frame = characterise(both_benches(tmp_path, "cap1p", ohms=1000), log=lambda text: None)
    gates = bench_gate(frame)

    assert len(gates) == 2
    for column in ("c_ff", "cpred_ff", "cr_ff", "settled_ff"):
        assert gates[column].to_numpy() == pytest.approx(1000.0, rel=0.01), column
    charge = frame[frame.bench == "charge"]
    for column in ("c1_ff", "c2_ff"):
        assert charge[column].to_numpy() == pytest.approx(1000.0, rel=0.01), column


@pytest.mark.parametrize("ohms", [280, 700, 1400])
def test_linear_capacitor_at_the_pad_resistors(tmp_path, ohms):
    # a linear 1 pF comes back as 1 pF from the resistor bench whatever the resistor, over the range the pads use
    require_pdk()
    _, frame = characterise(both_benches(tmp_path, "cap1p", ohms=ohms), log=lambda text: None)
    gates = bench_gate(frame)
    assert gates["cr_ff"].to_numpy() == pytest.approx(1000.0, rel=0.01)
    assert gates["passed"].all()


def test_late_charge_seen_by_settled_charge(tmp_path):
    require_pdk()
    config = both_benches(tmp_path, "schmitt_miller")
    _, frame = characterise(config, log=lambda text: None)
    gates = bench_gate(frame).set_index("edge")

    # 100 fF and 20 fF to a node that swings the other way after the crossing: 100 + 2 x 20 fF
    for edge in ("rise", "fall"):
        assert gates.loc[edge, "c_ff"] == pytest.approx(140.0, rel=0.01), edge
        assert gates.loc[edge, "settled_ff"] == pytest.approx(140.0, rel=0.01), edge
        assert gates.loc[edge, "cr_ff"] < 125.0, edge
    assert gates["passed"].all()

    # the same stored runs measured by a charge bench that leaves out the late charge
    copy = tmp_path / "project"
    for part in ("imprint_pins", "decks"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "charge_drops_late_charge.patch"
    result = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    script = ("from imprint_pins import config as c; from imprint_pins.runner import characterise; "
              "from imprint_pins.compare import bench_gate; "
              f"loaded = c.load({str(tmp_path / 'test.toml')!r}, root={str(ROOT)!r}); "
              "_, frame = characterise(loaded, log=lambda text: None); "
              "print(bench_gate(frame)[['edge', 'c_ff', 'settled_ff', 'passed']].to_csv(index=False))")
    result = subprocess.run([sys.executable, "-c", script], cwd=copy, env=dict(os.environ, PYTHONPATH=str(copy)),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    patched = pd.read_csv(io.StringIO(result.stdout)).set_index("edge")
    for edge in ("rise", "fall"):
        assert patched.loc[edge, "c_ff"] < 125.0, edge
        assert not patched.loc[edge, "passed"], edge


def test_two_time_constants(tmp_path):
    require_pdk()
    _, frame = characterise(both_benches(tmp_path, "two_tails"), log=lambda text: None)
    gates = bench_gate(frame)

    # the 1 us tail flows under the charge bench's noise floor, and only the 10 us window sees it
    for row in gates.itertuples():
        assert row.settled_ff == pytest.approx(170.0, rel=0.01), row.edge
        assert row.c_ff == pytest.approx(170.0, rel=0.01) or not row.passed, row.edge


@pytest.mark.xfail(strict=True, reason="Cpred takes the charge-voltage curve of the bench's fast ramp as quasi-static, "
                                       "and CR lies 14% above it rising; the model with late-charge branches "
                                       "(cpred = branches) misses too, because the switch acts within the ramp; "
                                       "listed as imprint-pins:review:slew_dependent_curve")
def test_prediction_of_a_pin_with_an_internal_time_constant(tmp_path):
    require_pdk()
    _, frame = characterise(both_benches(tmp_path, "schmitt_miller_slow"), log=lambda text: None)
    assert bench_gate(frame)["passed"].all()


def quasi_static(jobs, frame, cell):
    """Cpred of each edge of a one-probe case with the late-charge branches left out, from its kept run."""
    job = next(job for job in jobs if job.cell == cell and job.bench == "charge")
    probe = job.probes[0]
    rows = frame[(frame.bench == "charge") & (frame.cell == cell)]
    window = job.edges.ramp * round(rows["window_ns"].iloc[0] * 1e-9 / job.edges.ramp)
    edges = replace(job.edges, window=window)
    folder = job.extra["folder"]
    for raw in sorted((folder / "simulations").glob("*.raw")):
        if read_raw(raw)["time"][-1] == pytest.approx(edges.stop, rel=1e-6):
            vectors, static = cached(folder, raw.stem)
            break
    else:
        pytest.fail(f"{folder}: no kept run ends at {edges.stop:g} s")
    time, volts, charge = probe_vectors(vectors, probe, cell)
    return {edge: predicted(job, probe, time, volts, charge, edges, static[probe.index], edge, late=False) * 1e15
            for edge in ("rise", "fall")}


# 100 fF at the pin and 150 fF behind 250 ohm (37.5 ps) or 20 kohm (3 ns), through the default 20 kohm
@pytest.mark.parametrize("name, quasi_static_miss", [("rc_ladder", False), ("rc_ladder_slow", True)])
def test_rc_ladder(tmp_path, name, quasi_static_miss):
    require_pdk()
    jobs, frame = characterise(both_benches(tmp_path, name, cpred="branches"), log=lambda text: None)
    gates = bench_gate(frame).set_index("edge")
    old = quasi_static(jobs, frame, name)

    for edge in ("rise", "fall"):
        row = gates.loc[edge]
        assert row["c_ff"] == pytest.approx(250.0, rel=0.01), edge
        assert abs(row["cr_ff"] - row["cpred_ff"]) <= max(0.01 * row["cpred_ff"], 0.05), edge
        if quasi_static_miss:
            assert abs(row["cr_ff"] - old[edge]) > 0.05 * old[edge], edge
    assert gates["passed"].all()
