import os
from pathlib import Path

import pytest

from conftest import ROOT, require_pdk
from imprint_pins.corners import read_header
from imprint_pins.graph import flatten
from imprint_pins.pads import driven, mode_table, representative
from imprint_pins.switchlevel import Hold, cube_groups, evaluate

CASES = ROOT / "tests" / "cases" / "key_cells.spice"
CORE = {"VPWR": 1, "VGND": 0}
SPLIT = {"VLO": 1, "VHI": 1, "VGND": 0}
HOLD = Hold("HOLD", 0, ("D",))


def cell(top):
    return flatten(CASES, top)


def test_passed_level_is_a_voltage_class_of_its_own():
    circuit = cell("key_passed")
    classes = {}
    for level, passed in ((0, False), (1, True)):
        assert evaluate(circuit, CORE, {"S": level, "A": 0}, sized=True, classes=classes)["G"] == 1
        assert classes["G"] == ("VPWR", passed)
    groups, _ = cube_groups(circuit, CORE, "A", ["S"], {})
    assert groups == [([{"S": 0}], True), ([{"S": 1}], True)]


@pytest.mark.parametrize("low, high, count", [(1.8, 3.3, 2), (3.3, 1.8, 2), (3.3, 3.3, 1)])
def test_supply_of_a_level_splits_a_group(low, high, count):
    groups, _ = cube_groups(cell("key_domains"), SPLIT, "A", ["S"], {}, domains={"VLO": low, "VHI": high, "VGND": 0})
    assert len(groups) == count
    assert all(decided for _, decided in groups)


def test_undecided_node_has_no_class():
    classes = {}
    values = evaluate(cell("key_passed"), CORE, {"A": 0}, unknown=["S"], sized=True, classes=classes)
    assert values["G"] is None
    assert "G" not in classes


def test_charge_from_the_preamble_does_not_drive_the_pin():
    circuit = cell("key_hold")
    groups, _ = cube_groups(circuit, CORE, "PAD", ["D", "HOLD"], {}, hold=HOLD)
    latched = [sorted(cube.get("D@hold", cube.get("D")) for cube in cubes) for cubes, _ in groups]

    # the latch's pull-down holds PAD where q is 0; where q is 1 only the preamble's charge did
    assert latched == [[0, 0, 0], [1, 1, 1]]
    for before, level in ((0, 0), (1, None)):
        levels, _, preamble = representative({"HOLD": 0, "D": 1, "D@hold": before}, ["D", "HOLD"], {}, HOLD)
        assert driven(circuit, CORE, "PAD", levels, preamble) == level


def test_gpiov2_members_that_read_571_and_608_ff_fall_apart():
    require_pdk()
    root = Path(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_io")
    circuit = flatten(root / "spice" / "sky130_fd_io.spice", "sky130_fd_io__top_gpiov2")
    header = read_header(root / "lib" / "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib")
    rails = {port: int(header.voltage_map[port] > 0) for port in circuit.ports if port in header.voltage_map}
    held = {"ANALOG_EN": 0, "ANALOG_POL": 0, "ANALOG_SEL": 0, "DM[0]": 1, "DM[1]": 0, "DM[2]": 0, "ENABLE_INP_H": 0,
            "ENABLE_VDDA_H": 1, "ENABLE_VSWITCH_H": 0, "HLD_H_N": 0, "HLD_OVR": 0, "IB_MODE_SEL": 0, "INP_DIS": 0,
            "OE_N": 1, "OUT": 0, "SLOW": 0, "VTRIP_SEL": 0}

    # under hold, ENABLE_H sets the input buffer's feedback (Xipath_q0/XI106/Xbuf_q0/fbk2), which the
    # preamble's charge on PAD used to hide behind a driven key
    groups, _ = cube_groups(circuit, rails, "PAD", ["ENABLE_H", "ENABLE_VDDIO"], held,
                            hold=mode_table("sky130_fd_io__top_gpiov2").hold)
    assert groups == [([{"ENABLE_H": 0}], True), ([{"ENABLE_H": 1}], True)]
