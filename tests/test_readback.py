import itertools
import re

import pandas as pd
import pytest

from conftest import HEADER
from imprint_pins import liberty
from imprint_pins.corners import read_header
from imprint_pins.readback import COLUMNS, ReadBackError, check_library, check_receiver_sums, references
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


def table_of(parts=PARTS, rise=0.5, fall=0.5, corner="tt", scale=1.0, falling=None):
    """Charge rows of the parts, with falling giving other (c1, c2) on the fall edge of some states."""
    falling = falling or {}
    rows = []
    for (pin, state), both in parts.items():
        for edge, first in (("rise", rise), ("fall", 1 - fall)):
            c1, c2 = falling.get((pin, state), both) if edge == "fall" else both
            rows.append({"cell": CELL, "pin": pin, "corner": corner, "state": state, "edge": edge, "bench": "charge",
                         "c_ff": scale * (first * c1 + (1 - first) * c2), "c1_ff": scale * c1, "c2_ff": scale * c2})
    return pd.DataFrame(rows)


def write(tmp_path, table, header_path=HEADER, name="out.lib", selected=None, cells=None):
    header = read_header(header_path)
    cells = [core_cell()] if cells is None else cells
    selected = select(table) if selected is None else selected
    return liberty.write_library(tmp_path / name, header, "sample_tt", "tt", cells, selected, table, "test")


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


def edit_pin(path, pin, pattern, replacement):
    text = path.read_text()
    opening = f'        pin ("{pin}") {{\n'
    head, tail = text.split(opening, 1)
    body, rest = tail.split("\n        }\n", 1)
    body, count = re.subn(pattern, replacement, body)
    assert count == 1
    path.write_text(f"{head}{opening}{body}\n        }}\n{rest}")


def set_figure(path, pin, figure, value):
    """Writes value over one figure of a pin, the figure named as the read-back names it."""
    if figure.startswith("receiver_capacitance"):
        set_value(path, pin, figure, value)
    elif figure.endswith(" smallest"):
        name = figure.split()[0]
        edit_pin(path, pin, rf"{name} \(([^,]*), ([^)]*)\);", rf"{name} ({value}, \2);")
    elif figure.endswith(" largest"):
        name = figure.split()[0]
        edit_pin(path, pin, rf"{name} \(([^,]*), ([^)]*)\);", rf"{name} (\1, {value});")
    else:
        edit_pin(path, pin, rf"(?m)^( +){figure} : [^;]*;", rf"\g<1>{figure} : {value};")


def fails(path, table, corner="tt", withheld=()):
    with pytest.raises(ReadBackError) as caught:
        check_library(path, table, corner, withheld)
    return str(caught.value)


FEMTO = 'capacitive_load_unit(1, "ff")'


def femto_header(tmp_path):
    text = HEADER.read_text().replace('capacitive_load_unit(1.0000000000, "pf")', FEMTO)
    assert FEMTO in text
    path = tmp_path / "femto.lib"
    path.write_text(text)
    return path


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "backward"])
def test_library_passes(tmp_path, reverse):
    table = table_of()
    if reverse:
        table = table.iloc[::-1].reset_index(drop=True)
    checked = check_library(write(tmp_path, table), table, "tt")

    assert len(checked) == 3 * 13
    figures = {(pin, figure): (written, expected) for cell, pin, figure, written, expected in checked}
    assert figures["Z", "rise_capacitance"] == pytest.approx((3.0515, 3.0515))
    assert figures["Z", "fall_capacitance_range smallest"] == pytest.approx((2.588, 2.588))
    assert figures["A", "capacitance"] == pytest.approx((1.475, 1.475))
    assert figures["Z", "receiver_capacitance1_rise"] == pytest.approx((3.237, 3.237))
    assert figures["Z", "receiver_capacitance2_fall"] == pytest.approx((1.939, 1.939))
    assert figures["Z", "receiver_capacitance_rise weighed"] == pytest.approx((2.588, 2.588))


# A falls 1.5% above its rise
def test_rise_and_fall_exchanged(tmp_path):
    table = table_of(falling={("A", "TE_B=1"): (1.60, 1.39425)})
    a = table[table.pin == "A"]
    assert a[a.edge == "fall"].c_ff.max() / a[a.edge == "rise"].c_ff.max() == pytest.approx(1.015)
    path = write(tmp_path, table)
    check_library(path, table, "tt")

    edit_pin(path, "A", r"(?m)^( +)rise_capacitance : ([^;]*);\n( +)fall_capacitance : ([^;]*);",
             r"\1rise_capacitance : \4;\n\3fall_capacitance : \2;")
    message = fails(path, table)
    assert message.startswith(f"read-back: 2 faults in {path} at tt\n")
    assert (f"read-back: {CELL} A rise_capacitance is 1.497 fF in the file, 1.475 fF in the results "
            "(1.50% apart, limit 1%)") in message
    assert f"read-back: {CELL} A fall_capacitance is 1.475 fF in the file, 1.497 fF in the results" in message
    assert "TE_B" not in message and " Z " not in message


# fF numbers under a pF label
def test_femtofarads_labelled_picofarads(tmp_path):
    table = table_of()
    path = write(tmp_path, table, femto_header(tmp_path))
    check_library(path, table, "tt")

    edit(path, 'capacitive_load_unit (1, "ff");', 'capacitive_load_unit (1, "pf");')
    message = fails(path, table)
    assert (f"read-back: {CELL} A rise_capacitance is 1475 fF in the file, 1.475 fF in the results "
            "(a factor 1000, limit 1%)") in message


# pF numbers under an fF label, every figure of every pin reported
def test_picofarads_labelled_femtofarads(tmp_path):
    table = table_of()
    path = write(tmp_path, table)
    edit(path, 'capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "ff");')
    message = fails(path, table)

    assert message.startswith(f"read-back: 39 faults in {path} at tt\n")
    assert (f"read-back: {CELL} A rise_capacitance is 0.001475 fF in the file, 1.475 fF in the results "
            "(a factor 0.001, limit 1%)") in message
    for pin in ("A", "TE_B", "Z"):
        assert f"read-back: {CELL} {pin} receiver_capacitance2_fall is" in message


THREE_STATES = {"A=0,TE_B=1": (3.237, 1.939), "A=1,TE_B=1": (1.079, 5.024), "A=1,TE_B=0": (3.6, 1.8)}


@pytest.mark.parametrize("order", list(itertools.permutations(THREE_STATES)), ids=str)
def test_three_states_in_any_order(tmp_path, order):
    parts = {key: value for key, value in PARTS.items() if key[0] != "Z"}
    parts.update({("Z", state): THREE_STATES[state] for state in order})
    table = table_of(parts)

    # largest C at A=1,TE_B=1, smallest at A=0,TE_B=1, largest C1 at A=1,TE_B=0
    z = references(table, "tt")[CELL, "Z"]
    for edge in ("rise", "fall"):
        assert z.figures[f"{edge}_capacitance"] == pytest.approx(3.0515)
        assert z.figures[f"{edge}_capacitance_range smallest"] == pytest.approx(2.588)
        assert z.figures[f"{edge}_capacitance_range largest"] == pytest.approx(3.0515)
        assert z.figures[f"receiver_capacitance1_{edge}"] == pytest.approx(3.6)
        assert z.figures[f"receiver_capacitance2_{edge}"] == pytest.approx(1.8)
        assert z.largest_c1[edge] == ("A=1,TE_B=0", pytest.approx(2.7))
    assert z.figures["capacitance"] == pytest.approx(3.0515)
    check_library(write(tmp_path, table), table, "tt")


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "backward"])
def test_library_tied_c1(tmp_path, reverse):
    parts = dict(PARTS)
    parts["Z", "A=0,TE_B=1"] = (3.0, 2.0)
    parts["Z", "A=1,TE_B=1"] = (3.0, 4.0)
    table = table_of(parts)
    if reverse:
        table = table.iloc[::-1].reset_index(drop=True)

    z = references(table, "tt")[CELL, "Z"]
    assert z.largest_c1 == {"rise": ("A=1,TE_B=1", 3.5), "fall": ("A=1,TE_B=1", 3.5)}
    assert z.figures["receiver_capacitance2_rise"] == 4.0
    check_library(write(tmp_path, table), table, "tt")


def test_worst_best_exchange(tmp_path):
    table = table_of()
    names = {"largest": "smallest", "largest_state": "smallest_state"}
    exchanged = select(table).rename(columns={**names, **{new: old for old, new in names.items()}})
    message = fails(write(tmp_path, table, selected=exchanged), table)

    assert re.search(rf"read-back: {CELL} Z rise_capacitance is 2.588 fF in the file, 3.05\d fF in the results",
                     message)
    assert re.search(rf"read-back: {CELL} Z rise_capacitance_range smallest is 3.05\d fF in the file", message)


@pytest.mark.parametrize("figure, expected", [
    ("rise_capacitance", 3.0515), ("rise_capacitance_range smallest", 2.588),
    ("capacitance", 3.0515), ("receiver_capacitance1_fall", 3.237),
])
@pytest.mark.parametrize("factor, passes", [
    (1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False),
], ids=["0.99% over", "1.01% over", "0.99% under", "1.01% under"])
def test_one_percent_each_figure(tmp_path, figure, expected, factor, passes):
    table = table_of()
    path = write(tmp_path, table)
    set_figure(path, "Z", figure, f"{expected * factor / 1000:.10g}")

    if passes:
        check_library(path, table, "tt")
    else:
        message = fails(path, table)
        assert message.startswith(f"read-back: 1 fault in {path} at tt\n")
        assert f"read-back: {CELL} Z {figure} is" in message
        assert "(1.01% apart, limit 1%)" in message


def test_library_weighed_sum(tmp_path):
    table = table_of()
    path = write(tmp_path, table)
    set_value(path, "Z", "receiver_capacitance2_rise", "0.005024")
    message = fails(path, table)

    assert message.startswith(f"read-back: 2 faults in {path} at tt\n")
    assert f"read-back: {CELL} Z receiver_capacitance2_rise is 5.024 fF in the file, 1.939 fF" in message
    assert (f"read-back: {CELL} Z rise: receiver_capacitance1 and 2 weigh to 4.130 fF, but the state A=0,TE_B=1 "
            "with the largest C1 has C 2.588 fF") in message


def test_library_corner_of_the_table(tmp_path):
    table = pd.concat([table_of(), table_of(corner="ss", scale=1.2)], ignore_index=True)
    path = write(tmp_path, table)
    check_library(path, table, "tt")
    assert "(16.67% apart, limit 1%)" in fails(path, table, "ss")


def test_other_benches_ignored(tmp_path):
    table = table_of()
    path = write(tmp_path, table)
    other = table.astype({"c_ff": object}).assign(bench="step", c_ff="n/a")
    check_library(path, pd.concat([table, other], ignore_index=True), "tt")


def test_library_missing_file(tmp_path):
    with pytest.raises(ReadBackError, match="no such Liberty file"):
        check_library(tmp_path / "absent.lib", table_of(), "tt")


def test_library_garbled_file(tmp_path):
    table = table_of()
    path = write(tmp_path, table)
    edit(path, "    technology (\"cmos\");\n", "    technology (\"cmos\"\n")
    with pytest.raises(ReadBackError, match="does not parse"):
        check_library(path, table, "tt")


@pytest.mark.parametrize("name", ["capacitance", "rise_capacitance", "fall_capacitance_range"])
def test_pin_without_figure(tmp_path, name):
    table = table_of()
    path = write(tmp_path, table)
    edit_pin(path, "Z", rf"\n +{name} (: [^;]*|\([^)]*\));", "")
    assert f"read-back: {CELL} Z has no {name} in the file" in fails(path, table)


def test_range_with_one_number(tmp_path):
    table = table_of()
    path = write(tmp_path, table)
    edit_pin(path, "Z", r"rise_capacitance_range \(([^,]*), ([^)]*)\);", r"rise_capacitance_range (\2);")
    assert f"read-back: {CELL} Z rise_capacitance_range is not a pair of numbers" in fails(path, table)


def test_receiver_part_missing_from_library(tmp_path):
    table = table_of()
    path = write(tmp_path, table)
    edit_pin(path, "TE_B", r'\n *receiver_capacitance2_fall \("scalar"\) \{ values \("[^"]*"\); \}', "")
    assert f"{CELL} TE_B: receiver_capacitance has 0 receiver_capacitance2_fall groups" in fails(path, table)


@pytest.mark.parametrize("column", COLUMNS)
def test_table_missing_column(tmp_path, column):
    table = table_of()
    path = write(tmp_path, table)
    with pytest.raises(ReadBackError, match=f"results have no {column} column"):
        check_library(path, table.drop(columns=column), "tt")


@pytest.mark.parametrize("column, value, says", [
    ("c_ff", "n/a", "c_ff is not a number"),
    ("c1_ff", float("nan"), "c1_ff is not a number"),
    ("c2_ff", -0.5, "c2_ff is -0.5 fF, which is negative"),
])
def test_table_garbled_value(tmp_path, column, value, says):
    table = table_of()
    path = write(tmp_path, table)
    garbled = table.astype({column: object})
    garbled.loc[(garbled.pin == "Z") & (garbled.state == "A=1,TE_B=1") & (garbled.edge == "rise"), column] = value
    with pytest.raises(ReadBackError, match=f"{CELL} Z rise at tt, state A=1,TE_B=1: {says}"):
        check_library(path, garbled, "tt")


def test_table_one_edge_only(tmp_path):
    table = table_of()
    path = write(tmp_path, table)
    with pytest.raises(ReadBackError, match=f"{CELL} Z at tt: results have no fall rows"):
        check_library(path, table[(table.pin != "Z") | (table.edge != "fall")], "tt")


def test_table_unknown_edge(tmp_path):
    table = table_of()
    path = write(tmp_path, table)
    table.loc[0, "edge"] = "up"
    with pytest.raises(ReadBackError, match="edge is neither rise nor fall"):
        check_library(path, table, "tt")


def test_table_without_corner(tmp_path):
    table = table_of()
    path = write(tmp_path, table)
    with pytest.raises(ReadBackError, match="results have no charge rows at ss"):
        check_library(path, table, "ss")


def test_pin_only_in_file(tmp_path):
    table = table_of()
    path = write(tmp_path, table)
    message = fails(path, table[table.pin != "TE_B"])
    assert message.startswith(f"read-back: 1 fault in {path} at tt\n")
    assert (f"read-back: {CELL} TE_B has capacitance figures in the file, but the results have no charge rows "
            "for it at tt") in message


def test_pin_only_in_table(tmp_path):
    table = table_of()
    path = write(tmp_path, table)
    text = path.read_text()
    head, tail = text.split('        pin ("TE_B") {\n', 1)
    path.write_text(head + tail.split("\n        }\n", 1)[1])
    assert f"read-back: {CELL} TE_B is in the results at tt, but not in the file" in fails(path, table)


def test_pin_in_table_without_figures(tmp_path):
    table = table_of()
    path = write(tmp_path, table)
    edit_pin(path, "TE_B", r"(?s)\n +capacitance : .*", "")
    assert (f"read-back: {CELL} TE_B is in the results at tt, but has no capacitance figures in the file"
            in fails(path, table))


def test_pin_twice_in_file(tmp_path):
    table = table_of()
    path = write(tmp_path, table)
    text = path.read_text()
    head, tail = text.split('        pin ("TE_B") {\n', 1)
    body = tail.split("\n        }\n", 1)[0]
    path.write_text(f'{head}        pin ("TE_B") {{\n{body}\n        }}\n        pin ("TE_B") {{\n{tail}')
    assert f"read-back: {CELL} TE_B has 2 pin groups in the file" in fails(path, table)


BUF_8 = "sky130_fd_sc_hd__buf_8"


def with_buf_8(table):
    rows = [{"cell": BUF_8, "pin": "A", "corner": "tt", "state": "-", "edge": edge, "bench": "charge",
             "c_ff": (c1 + c2) / 2, "c1_ff": c1, "c2_ff": c2}
            for edge, c1, c2 in (("rise", 5.733, 6.606), ("fall", 4.899, 7.439))]
    return pd.concat([table, pd.DataFrame(rows)], ignore_index=True)


def buf_8_cell():
    view = cell_view(BUF_8)
    return {"view": view, "area": 15.0144, "ports": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
            "supplies": {"VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8},
            "related": {pin: view.supplies(pin) for pin in view.pins}}


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "backward"])
def test_each_cell_once(tmp_path, reverse):
    table = with_buf_8(table_of())
    cells = [core_cell(), buf_8_cell()]
    path = write(tmp_path, table, cells=cells[::-1] if reverse else cells)
    checked = check_library(path, table, "tt")
    assert {cell for cell, *_ in checked} == {CELL, BUF_8}
    assert len(checked) == 4 * 13


@pytest.mark.parametrize("cells", [[CELL, BUF_8, CELL], [BUF_8, CELL, CELL]], ids=["apart", "in a row"])
def test_cell_twice_in_file(tmp_path, cells):
    table = with_buf_8(table_of())
    groups = {CELL: core_cell, BUF_8: buf_8_cell}
    path = write(tmp_path, table, cells=[groups[cell]() for cell in cells])
    assert path.read_text().count(f'cell ("{CELL}")') == 2
    message = fails(path, table)
    assert message.startswith(f"read-back: 1 fault in {path} at tt\n")
    assert f"read-back: {CELL} has 2 cell groups in the file" in message


def test_cell_only_in_table(tmp_path):
    table = table_of()
    path = write(tmp_path, table)
    both = with_buf_8(table)
    message = fails(path, both)
    assert message.startswith(f"read-back: 1 fault in {path} at tt\n")
    assert f"read-back: {BUF_8} is in the results at tt, but not in the file" in message

    check_library(path, both, "tt", withheld={BUF_8})


def test_withheld_cell_in_file(tmp_path):
    table = table_of()
    path = write(tmp_path, table)
    assert f"read-back: {CELL} is withheld from the library, but the file has it" in fails(path, table, withheld={CELL})


def test_nothing_to_check(tmp_path):
    table = table_of()
    path = write(tmp_path, table, cells=[])
    assert "cell (" not in path.read_text()
    with pytest.raises(ReadBackError, match="no figure to check at tt"):
        check_library(path, table, "tt", withheld={CELL})


# a pin with no capacitance

def test_no_capacitance_reads_back(tmp_path):
    parts = {**PARTS, ("A", "TE_B=0"): (0.0, 0.0), ("A", "TE_B=1"): (0.0, 0.0)}
    table = table_of(parts)
    path = write(tmp_path, table)
    checked = check_library(path, table, "tt")
    assert [(figure, written, value) for _, pin, figure, written, value in checked
            if pin == "A" and figure == "rise_capacitance"] == [("rise_capacitance", 0.0, 0.0)]
    assert len(check_receiver_sums(path, table, "tt")) == 6


@pytest.mark.parametrize("value", ["0.000001", "-0.000001"])
def test_no_capacitance_written_otherwise(tmp_path, value):
    # against a reference of 0 fF only 0 reads back
    parts = {**PARTS, ("A", "TE_B=0"): (0.0, 0.0), ("A", "TE_B=1"): (0.0, 0.0)}
    table = table_of(parts)
    path = write(tmp_path, table)
    set_figure(path, "A", "rise_capacitance", value)
    assert "A rise_capacitance is" in fails(path, table)
