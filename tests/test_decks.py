import pytest

from conftest import HEADER, ROOT, require_pdk, write_config
from imprint_pins.charge import render as render_charge
from imprint_pins.runner import RunError, characterise, prepare
from imprint_pins.states import StateError

PAD_HEADER = ROOT / "tests" / "fixtures" / "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.cut.lib"
CORE_LIBERTY = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def two_supplies_config(folder, liberty=PAD_HEADER):
    return write_config(folder, [{
        "name": "two_supplies", "netlist": str(ROOT / "tests/cases/two_supplies.spice"), "inputs": ["A", "B"],
        "outputs": {}, "related": {"A": ["VCCD", "VSSD"], "B": ["VDDIO", "VSSIO"]},
    }], run="two", liberty=liberty)


def test_unknown_port_fails(tmp_path):
    config = write_config(tmp_path, [{
        "name": "extra_port", "netlist": str(ROOT / "tests/cases/extra_port.spice"), "inputs": ["A"],
        "outputs": {}, "related_power_pin": "VPWR", "related_ground_pin": "VGND",
    }])
    with pytest.raises(RunError, match="port VBIAS of extra_port is neither a supply of the voltage_map"):
        prepare(config)


def test_deck_sources_every_supply(tmp_path):
    config = two_supplies_config(tmp_path)
    job = prepare(config)[0]
    deck = render_charge(job, str(config["models"]), "tt")

    assert job.supplies == {"VCCD": 1.8, "VDDIO": 3.3, "VSSD": 0.0, "VSSIO": 0.0}
    for line in ("v_vccd s_vccd 0 1.8", "v_vddio s_vddio 0 3.3", "v_vssd s_vssd 0 0", "v_vssio s_vssio 0 0"):
        assert line in deck

    # A's probes tie B to the I/O rails, B's probes tie A to the core rails
    swings = {(probe.pin, probe.state): probe.swing for probe in job.probes}
    assert swings == {("A", "B=0"): 1.8, ("A", "B=1"): 1.8, ("B", "A=0"): 3.3, ("B", "A=1"): 3.3}
    instances = [line for line in deck.splitlines() if line.startswith("x")]
    assert "x1 p1 s_vssio s_vccd s_vddio s_vssd s_vssio two_supplies" in instances
    assert "x2 p2 s_vddio s_vccd s_vddio s_vssd s_vssio two_supplies" in instances
    assert "x3 s_vssd p3 s_vccd s_vddio s_vssd s_vssio two_supplies" in instances


def test_probe_swings_to_related_power(tmp_path):
    require_pdk()
    config = two_supplies_config(tmp_path)
    _, frame = characterise(config, log=lambda text: None)

    for pin, farad, volts in (("A", 100.0, 1.8), ("B", 50.0, 3.3)):
        rows = frame[frame.pin == pin]
        assert len(rows) == 4
        assert set(rows.swing_v) == {volts}
        for column in ("c_ff", "c1_ff", "c2_ff"):
            assert rows[column].to_numpy() == pytest.approx(farad, rel=0.01), (pin, column)
        assert rows.q_fc.abs().to_numpy() == pytest.approx(farad * volts, rel=0.01)


def test_related_pin_not_in_voltage_map(tmp_path):
    config = two_supplies_config(tmp_path, liberty=HEADER)
    with pytest.raises(RunError, match="voltage_map has no VCCD"):
        prepare(config)


def test_related_pin_disagrees_with_shipped_cell(tmp_path):
    require_pdk()
    config = write_config(tmp_path, [{
        "name": "sky130_fd_sc_hd__ebufn_2", "inputs": ["A", "TE_B"], "outputs": {"Z": "A"},
        "three_state": {"Z": "TE_B"}, "related_power_pin": "VPB", "related_ground_pin": "VGND",
    }], liberty=CORE_LIBERTY)
    with pytest.raises(RunError, match="pin A has related_power_pin VPWR, but the cell view gives VPB"):
        prepare(config)


def test_cell_view_without_related_pins(tmp_path):
    config = write_config(tmp_path, [{
        "name": "cap100f", "netlist": str(ROOT / "tests/cases/cap100f.spice"), "inputs": ["A"], "outputs": {},
    }])
    with pytest.raises(StateError, match="cap100f A: no related_power_pin"):
        prepare(config)
