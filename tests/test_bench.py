import pytest

from conftest import ROOT, require_pdk, write_config
from imprint_pins.runner import characterise


def figures(frame, pin="A"):
    rows = frame[frame.pin == pin].set_index("edge")
    return {edge: rows.loc[edge] for edge in ("rise", "fall")}


def test_linear_capacitor(tmp_path):
    require_pdk()
    config = write_config(tmp_path, [{
        "name": "cap100f", "netlist": str(ROOT / "tests/cases/cap100f.spice"), "inputs": ["A"], "outputs": {},
    }])
    _, frame = characterise(config, log=lambda text: None)

    for edge, row in figures(frame).items():
        for column in ("c_ff", "c1_ff", "c2_ff"):
            assert row[column] == pytest.approx(100.0, rel=0.01), (edge, column)


def test_switched_capacitor_split(tmp_path):
    require_pdk()
    config = write_config(tmp_path, [{
        "name": "capswitch", "netlist": str(ROOT / "tests/cases/capswitch.spice"), "inputs": ["A"], "outputs": {},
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
