import re

import pandas as pd
import pytest

from conftest import HEADER
from imprint_pins import liberty
from imprint_pins.corners import read_header
from imprint_pins.readback import ReadBackError, check_receiver_sums
from imprint_pins.selection import receiver_pairs, select
from imprint_pins.states import cell_view

CELL = "sky130_fd_sc_hd__ebufn_2"
PORTS = ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]


def core_cell():
    view = cell_view(CELL)
    return {"view": view, "area": 11.2608, "ports": PORTS,
            "supplies": {"VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8},
            "related": {pin: view.supplies(pin) for pin in view.pins}}

# (c1, c2) in fF, the same on both edges; C follows from the input thresholds
PARTS = {
    ("A", "TE_B=0"): (1.20, 1.40),
    ("A", "TE_B=1"): (1.60, 1.35),
    ("TE_B", "A=0"): (3.50, 2.80),
    ("TE_B", "A=1"): (3.40, 3.20),
    ("Z", "A=0,TE_B=1"): (3.237, 1.939),
    ("Z", "A=1,TE_B=1"): (1.079, 5.024),
}


def table_of(parts=PARTS, rise=0.5, fall=0.5, corner="tt", scale=1.0):
    rows = []
    for (pin, state), (c1, c2) in parts.items():
        for edge, first in (("rise", rise), ("fall", 1 - fall)):
            rows.append({"cell": CELL, "pin": pin, "corner": corner, "state": state, "edge": edge, "bench": "charge",
                         "c_ff": scale * (first * c1 + (1 - first) * c2), "c1_ff": scale * c1, "c2_ff": scale * c2})
    return pd.DataFrame(rows)


def write(tmp_path, table, header_path=HEADER, name="out.lib"):
    header = read_header(header_path)
    cells = [core_cell()]
    return liberty.write_library(tmp_path / name, header, "sample_tt", "tt", cells, select(table), table, "test")


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


def set_value(path, pin, key, value):
    text = path.read_text()
    head, tail = text.split(f'pin ("{pin}")', 1)
    tail, count = re.subn(rf'{key} \("scalar"\) {{ values \("[^"]*"\); }}', f'{key} ("scalar") {{ values ("{value}"); }}',
                          tail, count=1)
    assert count == 1
    path.write_text(f'{head}pin ("{pin}"){tail}')


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "backward"])
def test_written_file_passes(tmp_path, reverse):
    table = table_of()
    if reverse:
        table = table.iloc[::-1].reset_index(drop=True)
    checked = check_receiver_sums(write(tmp_path, table), table, "tt")

    assert len(checked) == 6
    sums = {(pin, edge): (written, c) for cell, pin, edge, written, c in checked}
    assert sums["Z", "rise"] == pytest.approx((2.588, 2.588))
    assert sums["A", "fall"] == pytest.approx((1.475, 1.475))


def test_mixed_pair_fails(tmp_path):
    table = table_of()
    path = write(tmp_path, table)
    set_value(path, "Z", "receiver_capacitance2_rise", "0.005024")

    with pytest.raises(ReadBackError) as caught:
        check_receiver_sums(path, table, "tt")
    message = str(caught.value)
    assert message.startswith(f"{CELL} Z rise:")
    assert "A=0,TE_B=1" in message
    assert "2.588 fF" in message


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "backward"])
def test_tied_c1_same_state_as_writer(tmp_path, reverse):
    parts = dict(PARTS)
    parts["Z", "A=0,TE_B=1"] = (3.0, 2.0)
    parts["Z", "A=1,TE_B=1"] = (3.0, 4.0)
    table = table_of(parts)
    if reverse:
        table = table.iloc[::-1].reset_index(drop=True)
    checked = check_receiver_sums(write(tmp_path, table), table, "tt")

    assert [c for cell, pin, edge, written, c in checked if pin == "Z"] == pytest.approx([3.5, 3.5])


def test_fault_planted_in_selection_is_caught(tmp_path, monkeypatch):
    def swapped(frame):
        pairs = receiver_pairs(frame)
        names = {f"max_{name}": f"min_{name}" for name in ("state", "c1", "c2", "c")}
        return pairs.rename(columns={**names, **{new: old for old, new in names.items()}})

    monkeypatch.setattr(liberty, "receiver_pairs", swapped)
    table = table_of()
    with pytest.raises(ReadBackError, match=f"{CELL} A rise"):
        check_receiver_sums(write(tmp_path, table), table, "tt")


@pytest.mark.parametrize("factor, passes", [
    (1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False),
], ids=["0.99% over", "1.01% over", "0.99% under", "1.01% under"])
def test_one_percent(tmp_path, factor, passes):
    table = table_of()
    path = write(tmp_path, table)
    set_value(path, "A", "receiver_capacitance1_rise", f"{1.60e-3 * factor:.10g}")
    set_value(path, "A", "receiver_capacitance2_rise", f"{1.35e-3 * factor:.10g}")

    if passes:
        check_receiver_sums(path, table, "tt")
    else:
        with pytest.raises(ReadBackError, match=rf"{CELL} A rise: .* with the largest C1 has C 1.475 fF") as caught:
            check_receiver_sums(path, table, "tt")
        assert "1.01% apart, limit 1%" in str(caught.value)


# Z at A=0,TE_B=1 weighs 0.4 * 3.237 + 0.6 * 1.939 rising and 0.6 * 3.237 + 0.4 * 1.939 falling
@pytest.mark.parametrize("edge, weighed", [("rise", 2.4582), ("fall", 2.7178)])
def test_threshold_read_from_file(tmp_path, edge, weighed):
    table = table_of(**{edge: 0.4})
    path = write(tmp_path, table)
    with pytest.raises(ReadBackError, match=f"{CELL} A {edge}"):
        check_receiver_sums(path, table, "tt")

    edit(path, f"input_threshold_pct_{edge} : 50;", f"input_threshold_pct_{edge} : 40;")
    checked = check_receiver_sums(path, table, "tt")
    sums = {(pin, direction): (written, c) for cell, pin, direction, written, c in checked}
    assert sums["Z", edge] == pytest.approx((weighed, weighed))


def test_unit_read_from_file(tmp_path):
    text = HEADER.read_text().replace('capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit(1, "ff")')
    assert text != HEADER.read_text()
    header = tmp_path / "femto.lib"
    header.write_text(text)
    table = table_of()
    path = write(tmp_path, table, header)
    assert 'receiver_capacitance1_rise ("scalar") { values ("3.237"); }' in path.read_text()
    check_receiver_sums(path, table, "tt")

    edit(path, 'capacitive_load_unit (1, "ff");', 'capacitive_load_unit (1, "pf");')
    with pytest.raises(ReadBackError, match="apart"):
        check_receiver_sums(path, table, "tt")


def test_corner_of_the_table(tmp_path):
    table = pd.concat([table_of(), table_of(corner="ss", scale=1.2)], ignore_index=True)
    path = write(tmp_path, table)
    check_receiver_sums(path, table, "tt")
    with pytest.raises(ReadBackError, match="apart"):
        check_receiver_sums(path, table, "ss")


def test_missing_file(tmp_path):
    with pytest.raises(ReadBackError, match="no such Liberty file"):
        check_receiver_sums(tmp_path / "absent.lib", table_of(), "tt")


def test_garbled_file(tmp_path):
    table = table_of()
    path = write(tmp_path, table)
    edit(path, "    technology (\"cmos\");\n", "    technology (\"cmos\"\n")
    with pytest.raises(ReadBackError, match="does not parse"):
        check_receiver_sums(path, table, "tt")


@pytest.mark.parametrize("line, name", [
    ('    capacitive_load_unit (1, "pf");\n', "capacitive_load_unit"),
    ("    input_threshold_pct_rise : 50;\n", "input_threshold_pct_rise"),
    ("    input_threshold_pct_fall : 50;\n", "input_threshold_pct_fall"),
])
def test_missing_header_attribute(tmp_path, line, name):
    table = table_of()
    path = write(tmp_path, table)
    edit(path, line, "")
    with pytest.raises(ReadBackError, match=f"attribute {name} is missing"):
        check_receiver_sums(path, table, "tt")


def test_unit_not_of_capacitance(tmp_path):
    table = table_of()
    path = write(tmp_path, table)
    edit(path, 'capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "ps");')
    with pytest.raises(ReadBackError, match="not a unit of capacitance"):
        check_receiver_sums(path, table, "tt")


def test_threshold_not_a_number(tmp_path):
    table = table_of()
    path = write(tmp_path, table)
    edit(path, "input_threshold_pct_rise : 50;", 'input_threshold_pct_rise : "half";')
    with pytest.raises(ReadBackError, match="input_threshold_pct_rise is not a number"):
        check_receiver_sums(path, table, "tt")


def test_missing_receiver_value(tmp_path):
    table = table_of()
    path = write(tmp_path, table)
    text = path.read_text()
    head, tail = text.split('pin ("TE_B")', 1)
    tail = re.sub(r' *receiver_capacitance2_fall \("scalar"\) \{ values \("[^"]*"\); \}\n', "", tail, count=1)
    path.write_text(f'{head}pin ("TE_B"){tail}')

    with pytest.raises(ReadBackError, match=f"{CELL} TE_B: receiver_capacitance has 0 receiver_capacitance2_fall"):
        check_receiver_sums(path, table, "tt")


def test_receiver_value_not_a_number(tmp_path):
    table = table_of()
    path = write(tmp_path, table)
    set_value(path, "Z", "receiver_capacitance1_fall", "0.003237 pf")
    with pytest.raises(ReadBackError, match=f"{CELL} Z: receiver_capacitance1_fall is not a number"):
        check_receiver_sums(path, table, "tt")


def test_pin_absent_from_table(tmp_path):
    table = table_of()
    path = write(tmp_path, table)
    without = table[table.pin != "TE_B"]
    with pytest.raises(ReadBackError, match=f"{CELL} TE_B rise at tt: .* the table has no charge rows"):
        check_receiver_sums(path, without, "tt")


def test_no_receiver_group(tmp_path):
    table = table_of()
    path = write(tmp_path, table)
    path.write_text(re.sub(r" *receiver_capacitance \(\) \{\n(?: +receiver_capacitance\d_\w+ .*\n){4} +\}\n", "",
                           path.read_text()))
    assert "receiver_capacitance" not in path.read_text()
    with pytest.raises(ReadBackError, match="no pin has a receiver_capacitance group"):
        check_receiver_sums(path, table, "tt")
