import math
import os
from pathlib import Path

import pytest

from conftest import ROOT, require_pdk, write_config
from imprint_pins import config as configuration
from imprint_pins.compare import Shipped, bench_gate, shipped_pins
from imprint_pins.config import DEFAULTS, ConfigError
from imprint_pins.corners import read_header
from imprint_pins.decks import ramp_time
from imprint_pins.graph import alias_groups, flatten
from imprint_pins.resistor import ResistorError, pad_resistors
from imprint_pins.results import Table
from imprint_pins.runner import prepare, run_jobs

GPIO = "sky130_fd_io__top_gpiov2"
XRES = "sky130_fd_io__top_xres4v2"
FIXTURE = ROOT / "tests" / "fixtures" / "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.pad.lib"
RAMP = 1e-10
MEMBER = """		pin (PAD_A_ESD_0_H) {
			direction : "inout";
			related_power_pin : "VDDIO";
			related_ground_pin : "VSSIO";
		}
"""
ALIASES = [[("PAD", 0.0), ("PAD_A_ESD_0_H", 156.2)]]
XRES_STATE = "ENABLE_H=1,ENABLE_VDDIO=1,EN_VDDIO_SIG_H=1,FILT_IN_H=0,INP_SEL_H=0"


def kit_resistors(pad):
    """Resistors of every input and inout pin of a pad from the kit's tt Liberty and netlist."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_io"
    liberty = kit / "lib" / f"{pad}_tt_tt_025C_1v80_3v30.lib"
    header = read_header(liberty)
    circuit = flatten(kit / "spice" / "sky130_fd_io.spice", pad)
    rails = {port: int(header.voltage_map[port] > 0) for port in circuit.ports if port in header.voltage_map}
    shipped = shipped_pins(liberty, pad)
    pins = [pin for pin, entry in shipped.pins.items() if entry["direction"] in ("input", "inout")]
    ramp = ramp_time(DEFAULTS["slew_ns"] * 1e-9, header)
    return pad_resistors(shipped, pins, alias_groups(circuit, rails), ramp), ramp


def entry(capacitance=None, rise=None, fall=None):
    return {"direction": "inout", "capacitance": capacitance, "rise": rise, "fall": fall}


def shipped(**pins):
    return Shipped(Path("case.lib"), GPIO, pins, {"input": 0.0, "inout": 0.0})


def member_copy(folder, pad_capacitance=True):
    """The PAD fixture with an alias member that states no capacitance, and PAD's own value kept or dropped."""
    text = FIXTURE.read_text()
    if not pad_capacitance:
        assert "\t\t\tcapacitance : 1.117215;\n" in text
        text = text.replace("\t\t\tcapacitance : 1.117215;\n", "")
    closing = "\t\t}\n\t}\n\t default_operating_conditions"
    assert closing in text
    text = text.replace(closing, "\t\t}\n" + MEMBER + "\t}\n\t default_operating_conditions")
    path = folder / "member.lib"
    path.write_text(text)
    return path


# the rule on the kit's tt headers; doc/resistor-bench.md quotes these values
def test_kit_tt_resistors():
    require_pdk()
    gpio, ramp = kit_resistors(GPIO)
    assert ramp == pytest.approx(1.6667e-10, rel=1e-4)
    assert gpio["PAD"] == pytest.approx(149.18, abs=0.01)
    for pin in ("PAD_A_ESD_0_H", "PAD_A_ESD_1_H", "PAD_A_NOESD_H"):
        assert math.isfinite(gpio[pin]) and gpio[pin] == gpio["PAD"], pin
    assert gpio["OUT"] == pytest.approx(4529.85, abs=0.01)
    assert min(gpio, key=gpio.get) in ("PAD", "PAD_A_ESD_0_H", "PAD_A_ESD_1_H", "PAD_A_NOESD_H")
    others = {pin: ohms for pin, ohms in gpio.items() if not pin.startswith("PAD")}
    assert (min(others, key=others.get), max(others, key=others.get)) == ("AMUXBUS_A", "DM[1]")
    assert (others["AMUXBUS_A"], others["DM[1]"]) == pytest.approx((1122.04, 35658.25), abs=0.01)

    xres, _ = kit_resistors(XRES)
    assert xres["PAD"] == pytest.approx(178.75, abs=0.01)
    assert xres["PAD_A_ESD_H"] == pytest.approx(79.39, abs=0.01)
    assert xres["FILT_IN_H"] == pytest.approx(17632.95, abs=0.01)
    assert max(xres, key=xres.get) == "FILT_IN_H"
    assert min(ohms for pin, ohms in xres.items() if not pin.startswith("PAD")) > others["AMUXBUS_A"]


# a member with only the library default takes its PAD's resistor, or fails
def test_member_takes_the_resistor_of_its_pad(tmp_path):
    found = shipped_pins(member_copy(tmp_path), GPIO)
    assert found.defaults["inout"] == 0.0
    resistors = pad_resistors(found, ["PAD", "PAD_A_ESD_0_H"], ALIASES, RAMP)
    assert resistors["PAD_A_ESD_0_H"] == resistors["PAD"] == pytest.approx(RAMP / 1.117215e-12)


def test_zero_default_and_silent_pad_fail(tmp_path):
    found = shipped_pins(member_copy(tmp_path, pad_capacitance=False), GPIO)
    assert found.defaults["inout"] == 0.0
    with pytest.raises(ResistorError, match="pin PAD_A_ESD_0_H states no capacitance of its own, and neither "
                                            "does its alias PAD"):
        pad_resistors(found, ["PAD_A_ESD_0_H"], ALIASES, RAMP)
    with pytest.raises(ResistorError, match="pin PAD states no capacitance of its own and has no alias PAD"):
        pad_resistors(found, ["PAD"], ALIASES, RAMP)


def test_member_without_an_alias_group_fails():
    with pytest.raises(ResistorError, match="pin PAD_A_ESD_0_H states no capacitance of its own and has no alias"):
        pad_resistors(shipped(PAD=entry(1000.0), PAD_A_ESD_0_H=entry()), ["PAD_A_ESD_0_H"], [], RAMP)


@pytest.mark.parametrize("value, shown", [(0.0, "inf ohm"), (-5.0, "-20000 ohm"), (math.nan, "nan ohm"),
                                          (math.inf, "0 ohm")])
def test_resistor_that_is_not_finite_and_positive_fails(value, shown):
    with pytest.raises(ResistorError, match=rf"pin OUT: bench resistor {shown}, the ramp 1e-10 s over"):
        pad_resistors(shipped(OUT=entry(value)), ["OUT"], [], RAMP)


def test_taken_resistor_that_is_not_finite_names_the_pad():
    with pytest.raises(ResistorError, match=r"pin PAD_A_ESD_0_H: bench resistor inf ohm, .* of its alias PAD"):
        pad_resistors(shipped(PAD=entry(0.0), PAD_A_ESD_0_H=entry()), ["PAD_A_ESD_0_H"], ALIASES, RAMP)


def test_zero_ramp_fails():
    with pytest.raises(ResistorError, match="pin OUT: bench resistor 0 ohm"):
        pad_resistors(shipped(OUT=entry(30.0)), ["OUT"], [], 0.0)


@pytest.mark.parametrize("rise, fall", [(20.0, 40.0), (40.0, 20.0)])
def test_larger_of_rise_and_fall(rise, fall):
    resistors = pad_resistors(shipped(OUT=entry(rise=rise, fall=fall)), ["OUT"], [], RAMP)
    assert resistors["OUT"] == pytest.approx(RAMP / 40e-15)


def test_capacitance_before_rise_and_fall():
    resistors = pad_resistors(shipped(OUT=entry(25.0, rise=20.0, fall=40.0)), ["OUT"], [], RAMP)
    assert resistors["OUT"] == pytest.approx(RAMP / 25e-15)


def test_pin_missing_from_the_shipped_cell_fails():
    with pytest.raises(ResistorError, match="has no pin OE_N"):
        pad_resistors(shipped(OUT=entry(30.0)), ["OE_N"], [], RAMP)


# the configuration may not set a pad pin's resistor
@pytest.mark.parametrize("cell", [GPIO, XRES])
def test_pad_pin_in_resistor_pins_is_refused(tmp_path, cell):
    config = write_config(tmp_path, [{"name": "sky130_fd_sc_hd__buf_8"}])
    path = tmp_path / "test.toml"
    path.write_text(path.read_text() + f'\n[resistor.pins]\n"{cell} PAD" = 280\n')
    with pytest.raises(ConfigError, match=rf"'{cell} PAD' is a pin of the pad {cell}, whose bench resistor is set"):
        configuration.load(path, root=ROOT)
    assert config["resistor"]["ohms"] == 20000.0


def test_core_pin_in_resistor_pins_is_kept(tmp_path):
    write_config(tmp_path, [{"name": "sky130_fd_sc_hd__buf_8"}])
    path = tmp_path / "test.toml"
    path.write_text(path.read_text() + '\n[resistor.pins]\n"sky130_fd_sc_hd__buf_8 A" = 5000\n')
    assert configuration.load(path, root=ROOT)["resistor"]["sky130_fd_sc_hd__buf_8 A"] == 5000.0


# listed misses of the rule, from run pad_rule_tt: PAD's 178.75 ohm puts every rising CR 7.5% to 8.7% over
# Cpred, and PAD_A_ESD_H's 79.39 ohm against its 250 ohm alias resistor lifts the pin past 50% at once
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="the rule's resistor misses the bench gate")
@pytest.mark.parametrize("pin", ["PAD", "PAD_A_ESD_H"])
def test_xres_pin_passes_the_gate_at_the_rule_resistor(tmp_path, pin):
    require_pdk()
    config = configuration.load(ROOT / "configs" / "pad_rule_tt.toml", root=ROOT)
    config["build"] = tmp_path
    config["pads"] = [dict(entry, pins=[pin]) for entry in config["pads"] if entry["name"] == XRES]
    jobs = [job for job in prepare(config) if job.probes[0].state == XRES_STATE]
    if sorted(job.bench for job in jobs) != ["charge", "resistor"]:
        pytest.fail(f"{len(jobs)} jobs of {pin} [{XRES_STATE}], not one a bench")
    table = Table(tmp_path / "results.csv")
    failures = run_jobs(jobs, config, table, log=lambda text: None)
    if failures:
        pytest.fail(f"jobs failed: {failures}")
    gates = bench_gate(table.frame)
    assert len(gates) == 2 and gates["passed"].all(), gates[["edge", "cr_ff", "cpred_ff"]].to_string()
