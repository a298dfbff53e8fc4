import os
import time
from pathlib import Path

import pytest

from conftest import ROOT, require_pdk
from imprint_pins.graph import GraphError, alias_groups, components, flatten, region, side_inputs

CASES = ROOT / "tests" / "cases"
CORE_RAILS = ["VPWR", "VGND"]
PAD_RAILS = ["VCCD", "VCCHIB", "VDDA", "VDDIO", "VDDIO_Q", "VSSA", "VSSD", "VSSIO", "VSSIO_Q", "VSWITCH"]
POLY_SHEET = 48.2
POLY_LOSS = 0.056


def case(name, top=None):
    return flatten(CASES / f"{name}.spice", top or name)


def names(groups):
    return [[port for port, _ in group] for group in groups]


# inverter chain

def test_chain_flattened():
    circuit = case("graph_chain")
    assert circuit.ports == ["A", "Y", "VPWR", "VGND"]
    assert circuit.directions == {"A": "I", "Y": "O", "VPWR": "I", "VGND": "I"}
    assert [device.name for device in circuit.devices] == [
        "Xfirst/XP", "Xfirst/XN", "Xpair/X1/XP", "Xpair/X1/XN", "Xpair/X2/XP", "Xpair/X2/XN"]
    assert circuit.devices[2].kind == "pfet"
    assert circuit.devices[2].terminals == {"d": "Xpair/mid", "g": "n1", "s": "VPWR", "b": "VPWR"}
    assert circuit.devices[5].terminals == {"d": "Y", "g": "Xpair/mid", "s": "VGND", "b": "VGND"}


def test_chain_components():
    groups = components(case("graph_chain"), CORE_RAILS)
    assert sorted(map(sorted, groups)) == [["A"], ["Xpair/mid"], ["Y"], ["n1"]]


def test_chain_side_inputs():
    circuit = case("graph_chain")
    assert side_inputs(circuit, CORE_RAILS, "Y") == ["A"]
    assert side_inputs(circuit, CORE_RAILS, "A") == []


def test_chain_region():
    circuit = case("graph_chain")
    assert region(circuit, CORE_RAILS, "A").nodes == {"A", "n1", "Xpair/mid", "Y"}
    last = region(circuit, CORE_RAILS, "Y")
    assert last.nodes == {"Y"}
    assert last.devices == {"Xpair/X2/XP", "Xpair/X2/XN"}


# transmission gate

def test_transmission_gate_enable():
    circuit = case("graph_tgate")
    assert side_inputs(circuit, CORE_RAILS, "A") == ["EN"]
    assert side_inputs(circuit, CORE_RAILS, "B") == ["EN"]


def test_transmission_gate_region():
    found = region(case("graph_tgate"), CORE_RAILS, "A")
    assert found.nodes == {"A", "B"}
    assert found.devices == {"XPASSN", "XPASSP"}


def test_channel_is_no_alias():
    assert alias_groups(case("graph_tgate"), CORE_RAILS) == []


def test_ports_on_the_pins_channel_left_out():
    circuit = case("graph_esd_input")
    assert side_inputs(circuit, CORE_RAILS, "PAD") == ["EN"]
    assert side_inputs(circuit, CORE_RAILS, "PAD_A_ESD_H") == ["EN"]
    assert side_inputs(circuit, CORE_RAILS, "Y") == ["EN", "PAD", "PAD_A_ESD_H"]


# latch

def test_latch_clock_and_data():
    circuit = case("graph_latch")
    assert side_inputs(circuit, CORE_RAILS, "A") == ["CLK", "D"]
    assert side_inputs(circuit, CORE_RAILS, "D") == ["A", "CLK"]
    assert side_inputs(circuit, CORE_RAILS, "Y") == ["A", "CLK", "D"]


def test_latch_region_holds_both_nodes():
    found = region(case("graph_latch"), CORE_RAILS, "D")
    assert {"D", "q", "QN", "Y", "nmid"} <= found.nodes
    assert "clk_n" not in found.nodes


def test_inout_port_stops_the_trace():
    circuit = case("graph_latch")
    circuit.directions["QN"] = "B"
    assert side_inputs(circuit, CORE_RAILS, "A") == ["QN"]


# alias groups

def test_resistor_pair():
    # the solve's last bit depends on how many cores the linear algebra library takes
    [[first, second]] = alias_groups(case("graph_resistors", "graph_pair"), ["VGND"])
    assert first == ("A", 0.0)
    assert second[0] == "B" and second[1] == pytest.approx(250.0, rel=1e-12)


def test_resistor_pair_first_port_leads():
    groups = alias_groups(case("graph_resistors", "graph_pair_swapped"), ["VGND"])
    assert groups == [[("B", 0.0), ("A", 250.0)]]


def test_no_alias_through_a_rail():
    circuit = case("graph_resistors", "graph_pair")
    assert names(alias_groups(circuit, [])) == [["A", "B", "C", "VGND"]]
    assert names(alias_groups(circuit, ["VGND"])) == [["A", "B"]]


def test_parallel_resistors():
    groups = alias_groups(case("graph_resistors", "graph_parallel"), [])
    assert names(groups) == [["A", "B"]]
    assert groups[0][1][1] == pytest.approx(200.0, rel=1e-12)


def test_poly_resistor_value():
    resistor = case("graph_resistors", "graph_poly").devices[0]
    assert resistor.kind == "resistor"
    assert resistor.value == pytest.approx(POLY_SHEET * 10.07 / (2 - POLY_LOSS) / 2, rel=1e-12)


def test_poly_resistor_just_wider_than_the_loss():
    resistor = case("graph_resistors", "graph_poly_narrowest").devices[0]
    assert resistor.value == pytest.approx(POLY_SHEET / 0.001, rel=1e-9)


def test_unvalued_resistor_on_the_path():
    groups = alias_groups(case("graph_resistors", "graph_metal"), [])
    assert groups == [[("A", 0.0), ("B", None), ("C", 50.0)]]


# missing and garbled input

@pytest.mark.parametrize("top, words", [
    ("graph_unknown", "nokit_inv"),
    ("graph_three_terminals", "takes d g s b"),
    ("graph_bipolar", "not a transistor, resistor, diode or capacitor"),
    ("graph_source", "only X, M, R, C and D"),
    ("graph_port_count", "gives 3 nodes to graph_two, which has 2 ports"),
    ("graph_negative", "negative"),
    ("graph_zero_multiplier", "not positive"),
    ("graph_narrow_poly", "not wider than"),
    ("graph_absent", "no subcircuit graph_absent"),
])
def test_garbled(top, words):
    with pytest.raises(GraphError, match=words):
        flatten(CASES / "graph_garbled.spice", top)


def test_missing_netlist(tmp_path):
    with pytest.raises(GraphError, match="no such netlist"):
        flatten(tmp_path / "absent.spice", "graph_chain")


def test_unended_subcircuit():
    with pytest.raises(GraphError, match="has no .ends"):
        case("graph_unended")


def test_garbled_pininfo():
    with pytest.raises(GraphError, match="PININFO entry B"):
        case("graph_pininfo")


def test_unknown_rail():
    circuit = case("graph_chain")
    for call in (components, alias_groups):
        with pytest.raises(GraphError, match="VDDX"):
            call(circuit, ["VPWR", "VDDX"])
    with pytest.raises(GraphError, match="VDDX"):
        side_inputs(circuit, ["VPWR", "VDDX"], "A")


def test_pin_not_a_port():
    circuit = case("graph_chain")
    with pytest.raises(GraphError, match="n1 is not a port"):
        side_inputs(circuit, CORE_RAILS, "n1")
    with pytest.raises(GraphError, match="VGND is a rail"):
        region(circuit, CORE_RAILS, "VGND")


# xres4v2 from the kit

def test_xres4v2():
    require_pdk()
    netlist = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_io" / "spice" / "sky130_fd_io.spice"
    started = time.monotonic()
    circuit = flatten(netlist, "sky130_fd_io__top_xres4v2")
    groups = alias_groups(circuit, PAD_RAILS)
    signals = [port for port in circuit.ports if port not in PAD_RAILS and circuit.directions[port] in "IB"]
    found = {port: side_inputs(circuit, PAD_RAILS, port) for port in signals}
    elapsed = time.monotonic() - started
    print(f"\nxres4v2 in {elapsed:.2f} s, alias groups {groups}")
    for port, inputs in found.items():
        print(f"{port}: {' '.join(inputs) or '-'}")

    assert sum(device.kind in ("nfet", "pfet") for device in circuit.devices) == 152
    assert names(groups) == [["PAD", "PAD_A_ESD_H"]]
    assert groups[0][0][1] == 0.0
    assert groups[0][1][1] == pytest.approx(POLY_SHEET * 10.07 / (2 - POLY_LOSS), rel=1e-12)
    assert found["PULLUP_H"] == ["DISABLE_PULLUP_H"]
    assert found["PAD"] == ["ENABLE_H", "ENABLE_VDDIO", "EN_VDDIO_SIG_H", "FILT_IN_H", "INP_SEL_H"]
