import pytest

from conftest import ROOT, require_pdk, write_config
from imprint_pins.runner import RunError, characterise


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
    _, fine = characterise(write_config(tmp_path, cell, run="fine", charge={"step_ns": 0.001}),
                           log=lambda text: None)
    key = ["pin", "state", "edge"]
    coarse = coarse.set_index(key).sort_index()
    fine = fine.set_index(key).sort_index()

    # the three-state output with the driver off has the slowest internal node of the cell
    row = ("Z", "A=0,TE_B=1")
    for edge in ("rise", "fall"):
        for column in ("c_ff", "c1_ff", "c2_ff"):
            assert coarse.loc[row + (edge,), column] == pytest.approx(fine.loc[row + (edge,), column], rel=0.01)
