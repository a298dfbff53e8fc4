import pandas as pd
import pytest
from liberty.parser import parse_liberty

from conftest import HEADER
from test_readback import core_cell
from imprint_pins.corners import read_header
from imprint_pins.liberty import write_library
from imprint_pins.selection import select
from imprint_pins.states import cell_view

CELL = "sky130_fd_sc_hd__ebufn_2"


def frame():
    rows = []
    values = {
        ("A", "TE_B=0"): (1.30, 1.20, 1.40),
        ("A", "TE_B=1"): (1.50, 1.60, 1.35),
        ("TE_B", "A=0"): (3.10, 3.50, 2.80),
        ("TE_B", "A=1"): (3.30, 3.40, 3.20),
        ("Z", "A=0,TE_B=1"): (2.50, 3.00, 2.00),
        ("Z", "A=1,TE_B=1"): (3.00, 1.00, 5.00),
    }
    for (pin, state), (c, c1, c2) in values.items():
        for edge, shift in (("rise", 0.0), ("fall", 0.01)):
            rows.append({"cell": CELL, "pin": pin, "corner": "tt", "state": state, "edge": edge, "bench": "charge",
                         "c_ff": c + shift, "c1_ff": c1 + 2 * shift, "c2_ff": c2 - shift})
    return pd.DataFrame(rows)


def written(tmp_path, header_path=HEADER):
    header = read_header(header_path)
    table = frame()
    cells = [core_cell()]
    path = write_library(tmp_path / "out.lib", header, "sample_tt", "tt", cells, select(table), table, "test")
    library = parse_liberty(path.read_text())
    return {str(pin.args[0]).strip('"'): pin for pin in library.get_groups("cell")[0].get_groups("pin")}


def scalar(pin, name):
    group = pin.get_groups("receiver_capacitance")[0].get_groups(name)[0]
    return float(str(group["values"][0]).strip('"'))


def test_figures_in_picofarads(tmp_path):
    pins = written(tmp_path)
    a = pins["A"]

    assert a["rise_capacitance"] == pytest.approx(1.50e-3)
    assert a["fall_capacitance"] == pytest.approx(1.51e-3)
    assert [float(x) for x in a["rise_capacitance_range"]] == pytest.approx([1.30e-3, 1.50e-3])
    assert [float(x) for x in a["fall_capacitance_range"]] == pytest.approx([1.31e-3, 1.51e-3])
    assert a["capacitance"] == pytest.approx(1.505e-3)

    # TE_B=1 has the larger C1 on both edges, so both parts come from it
    assert scalar(a, "receiver_capacitance1_rise") == pytest.approx(1.60e-3)
    assert scalar(a, "receiver_capacitance1_fall") == pytest.approx(1.62e-3)
    assert scalar(a, "receiver_capacitance2_rise") == pytest.approx(1.35e-3)
    assert scalar(a, "receiver_capacitance2_fall") == pytest.approx(1.34e-3)


def test_three_state_output(tmp_path):
    pins = written(tmp_path)
    z = pins["Z"]

    assert str(z["direction"]) == "output"
    assert str(z["three_state"]).strip('"') == "TE_B"
    assert z["rise_capacitance"] == pytest.approx(3.00e-3)

    # A=0,TE_B=1 has the larger C1, A=1,TE_B=1 the larger C2 and C
    assert scalar(z, "receiver_capacitance1_rise") == pytest.approx(3.00e-3)
    assert scalar(z, "receiver_capacitance2_rise") == pytest.approx(2.00e-3)
    assert scalar(z, "receiver_capacitance1_fall") == pytest.approx(3.02e-3)
    assert scalar(z, "receiver_capacitance2_fall") == pytest.approx(1.99e-3)


def test_unit_of_the_header(tmp_path):
    text = HEADER.read_text().replace('capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit(1, "ff")')
    assert text != HEADER.read_text()
    header = tmp_path / "femto.lib"
    header.write_text(text)
    pins = written(tmp_path, header)

    assert pins["A"]["rise_capacitance"] == pytest.approx(1.50)


def test_receiver_parts_in_both_orders(tmp_path):
    header = read_header(HEADER)
    table = frame()
    cells = [core_cell()]
    forward = write_library(tmp_path / "a.lib", header, "sample_tt", "tt", cells, select(table), table, "test")
    backward_table = table.iloc[::-1].reset_index(drop=True)
    backward = write_library(tmp_path / "b.lib", header, "sample_tt", "tt", cells, select(backward_table),
                             backward_table, "test")
    assert forward.read_text() == backward.read_text()


EBUFN_Z = {
    "A=0,TE_B=1": (2.588, 3.237, 1.939),
    "A=1,TE_B=1": (3.051, 1.079, 5.024),
}


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "backward"])
def test_receiver_pair_from_largest_c1_state(tmp_path, reverse):
    table = frame()
    for state, (c, c1, c2) in EBUFN_Z.items():
        rows = (table.pin == "Z") & (table.state == state)
        table.loc[rows, ["c_ff", "c1_ff", "c2_ff"]] = (c, c1, c2)
    if reverse:
        table = table.iloc[::-1].reset_index(drop=True)
    header = read_header(HEADER)
    cells = [core_cell()]
    path = write_library(tmp_path / "out.lib", header, "sample_tt", "tt", cells, select(table), table, "test")
    library = parse_liberty(path.read_text())
    z = next(pin for pin in library.get_groups("cell")[0].get_groups("pin") if str(pin.args[0]).strip('"') == "Z")

    for edge in ("rise", "fall"):
        assert scalar(z, f"receiver_capacitance1_{edge}") == pytest.approx(3.237e-3)
        assert scalar(z, f"receiver_capacitance2_{edge}") == pytest.approx(1.939e-3)


FLOP = "sky130_fd_sc_hd__sdfxtp_1"
FLOP_PORTS = ["CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"]


def flop_cell():
    view = cell_view(FLOP)
    return {"view": view, "area": 1.0, "ports": FLOP_PORTS,
            "supplies": {"VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8},
            "related": {pin: view.supplies(pin) for pin in view.pins}}


def flop_frame():
    rows = []
    for pin, state in (("CLK", "D=0,SCD=0,SCE=0,IQ=0"), ("D", "CLK=0,SCD=0,SCE=0,IQ=1"),
                       ("SCD", "CLK=1,D=0,SCE=1,IQ=0"), ("SCE", "CLK=0,D=1,SCD=0,IQ=1")):
        for edge in ("rise", "fall"):
            rows.append({"cell": FLOP, "pin": pin, "corner": "tt", "state": state, "edge": edge, "bench": "charge",
                         "c_ff": 2.0, "c1_ff": 2.2, "c2_ff": 1.8})
    return pd.DataFrame(rows)


def written_flop(tmp_path):
    header = read_header(HEADER)
    table = pd.concat([frame(), flop_frame()], ignore_index=True)
    path = write_library(tmp_path / "out.lib", header, "sample_tt", "tt", [core_cell(), flop_cell()],
                         select(table), table, "test")
    return path, {str(cell.args[0]).strip('"'): cell for cell in parse_liberty(path.read_text()).get_groups("cell")}


def test_flop_group(tmp_path):
    _, cells = written_flop(tmp_path)
    groups = cells[FLOP].get_groups("ff")

    assert len(groups) == 1
    assert [str(name).strip('"') for name in groups[0].args] == ["IQ", "IQ_N"]
    assert str(groups[0]["clocked_on"]).strip('"') == "CLK"
    assert str(groups[0]["next_state"]).strip('"') == "(D&!SCE) | (SCD&SCE)"
    assert cells[CELL].get_groups("ff") == []


def test_flop_group_before_pins(tmp_path):
    path, _ = written_flop(tmp_path)
    text = path.read_text()
    cell = text.index(f'cell ("{FLOP}")')

    assert cell < text.index('ff ("IQ", "IQ_N")', cell) < text.index("pg_pin (", cell) < text.index("pin (\"CLK\")", cell)


def test_clock_attribute(tmp_path):
    _, cells = written_flop(tmp_path)
    pins = {str(pin.args[0]).strip('"'): pin for pin in cells[FLOP].get_groups("pin")}

    assert str(pins["CLK"]["clock"]) == "true"
    assert [name for name in pins if pins[name]["clock"] is not None] == ["CLK"]
    assert str(pins["Q"]["function"]).strip('"') == "IQ"
    assert str(pins["Q"]["direction"]) == "output"
    assert pins["Q"].get_groups("receiver_capacitance") == []
    assert scalar(pins["D"], "receiver_capacitance1_rise") == pytest.approx(2.2e-3)
