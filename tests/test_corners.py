import os
import re
from pathlib import Path

import pytest

from conftest import require_pdk
from imprint_pins.corners import CornerError, match_corner, parse_corner_name, read_cell_pins, read_header

FIXTURE = Path(__file__).parent / "fixtures" / "sky130_fd_sc_hd__tt_025C_1v80.header.lib"
LIBRARY = 'library ("sky130_fd_sc_hd__tt_025C_1v80") {'
CONDITIONS = 'operating_conditions ("tt_025C_1v80") {'
TEMPERATURE = "        temperature : 25.000000000;\n"
VOLTAGE = "        voltage : 1.8000000000;\n"


def kit_layout(text):
    """The fixture as the kit ships it: the header runs on into the first cell."""
    assert text.endswith("\n}\n"), "the fixture must end in its closing brace"
    return text[:-2] + '    cell ("sky130_fd_sc_hd__a2111o_1") {\n    }\n}\n'


@pytest.fixture(params=["as cut", "kit layout"])
def variant(request, tmp_path):
    def write(old, new, count=1):
        text = FIXTURE.read_text()
        if request.param == "kit layout":
            text = kit_layout(text)
        assert text.count(old) >= count, f"{old!r} is not in the fixture"
        path = tmp_path / FIXTURE.name
        path.write_text(text.replace(old, new, count))
        return path
    return write


def complaint(caught, path):
    """The error's message without the file name, which holds the test's name."""
    message = str(caught.value)
    assert str(path) in message
    return message.replace(str(path), "")


def check_tt(header):
    assert header.process == "tt"
    assert header.temperature == 25.0
    assert header.voltage == 1.8
    assert header.attributes["capacitive_load_unit"] == [1.0, "pf"]
    assert header.farad == pytest.approx(1e-12, rel=1e-12)
    assert header.second == pytest.approx(1e-9, rel=1e-12)
    assert header.threshold("rise") == 0.5
    assert header.threshold("fall") == 0.5
    assert header.slew_share("rise") == pytest.approx(0.6)
    assert header.operating_conditions == "tt_025C_1v80"
    assert header.voltage_map["VPWR"] == 1.8
    assert header.voltage_map["VGND"] == 0.0


def test_fixture_reads_as_cut():
    check_tt(read_header(FIXTURE))


def test_header_ahead_of_cells(tmp_path):
    path = tmp_path / FIXTURE.name
    path.write_text(kit_layout(FIXTURE.read_text()))
    check_tt(read_header(path))


def test_missing_attribute(variant):
    path = variant("    input_threshold_pct_rise : 50.000000000;\n", "")
    with pytest.raises(CornerError) as caught:
        read_header(path)
    assert "attribute input_threshold_pct_rise" in complaint(caught, path)


@pytest.mark.parametrize("old, new, fault", [
    (CONDITIONS, CONDITIONS + " {", "does not parse"),
    ("        tree_type : \"balanced_tree\";\n    }\n", "        tree_type : \"balanced_tree\";\n", "does not parse"),
    ('capacitive_load_unit(1.0000000000, "pf");', 'capacitive_load_unit(1.0,"pq");', "attribute capacitive_load_unit"),
    ('capacitive_load_unit(1.0000000000, "pf");', 'capacitive_load_unit("pf");', "attribute capacitive_load_unit"),
    ('time_unit : "1ns";', 'time_unit : "1nv";', "attribute time_unit"),
    ("nom_voltage : 1.8000000000;", 'nom_voltage : "high";', "attribute nom_voltage"),
], ids=["extra brace", "unclosed group", "unit pq", "unit alone", "time in volts", "word for number"])
def test_garbled_header(variant, old, new, fault):
    path = variant(old, new)
    with pytest.raises(CornerError) as caught:
        read_header(path)
    assert fault in complaint(caught, path)


def test_missing_file(tmp_path):
    path = tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    with pytest.raises(CornerError, match=re.escape(str(path))):
        read_header(path)


def test_library_name_disagrees(variant):
    path = variant(LIBRARY, LIBRARY.replace("025C", "100C"))
    with pytest.raises(CornerError) as caught:
        read_header(path)
    assert "attribute library" in complaint(caught, path)


def test_library_names_no_corner(variant):
    path = variant(LIBRARY, 'library ("nokit") {')
    with pytest.raises(CornerError) as caught:
        read_header(path)
    assert "attribute library (nokit) names no corner" in complaint(caught, path)


def test_conditions_name_disagrees(variant):
    path = variant('"tt_025C_1v80"', '"tt_025C_1v60"', count=2)
    with pytest.raises(CornerError) as caught:
        read_header(path)
    assert "attribute default_operating_conditions" in complaint(caught, path)


@pytest.mark.parametrize("degrees, good", [(25.4, True), (24.6, True), (25.6, False), (24.4, False)])
def test_temperature_tolerance(variant, degrees, good):
    path = variant(TEMPERATURE, f"        temperature : {degrees};\n")
    if good:
        assert read_header(path).temperature == degrees
    else:
        with pytest.raises(CornerError) as caught:
            read_header(path)
        assert f"operating_conditions.temperature is {degrees:g}" in complaint(caught, path)


@pytest.mark.parametrize("volts, good", [(1.804, True), (1.796, True), (1.806, False), (1.794, False)])
def test_voltage_tolerance(variant, volts, good):
    path = variant(VOLTAGE, f"        voltage : {volts};\n")
    if good:
        assert read_header(path).voltage == volts
    else:
        with pytest.raises(CornerError) as caught:
            read_header(path)
        assert f"operating_conditions.voltage is {volts:g}" in complaint(caught, path)


def test_nominal_temperature_disagrees(variant):
    path = variant("nom_temperature : 25.000000000;", "nom_temperature : 100.0;")
    with pytest.raises(CornerError) as caught:
        read_header(path)
    assert "attribute nom_temperature" in complaint(caught, path)


@pytest.mark.parametrize("degrees, good", [(25.4, True), (24.6, True), (25.6, False), (24.4, False)])
def test_nominal_temperature_tolerance(variant, degrees, good):
    path = variant("nom_temperature : 25.000000000;", f"nom_temperature : {degrees};")
    if good:
        assert read_header(path).attributes["nom_temperature"] == degrees
    else:
        with pytest.raises(CornerError) as caught:
            read_header(path)
        assert (f"attribute nom_temperature ({degrees:g}) disagrees with operating_conditions.temperature (25)"
                in complaint(caught, path))


@pytest.fixture
def header(tmp_path):
    path = tmp_path / FIXTURE.name
    path.write_text(kit_layout(FIXTURE.read_text()))
    return read_header(path)


def test_corner_matches(header):
    corner = match_corner({"name": "tt", "process": "tt", "temperature": 25, "voltage": 1.8}, header)
    assert (corner.name, corner.process, corner.temperature, corner.voltage) == ("tt", "tt", 25.0, 1.8)
    assert corner.header is header


def test_corner_without_asks(header):
    assert match_corner({"name": "typical"}, header).process == "tt"


@pytest.mark.parametrize("key, value", [
    ("process", "ss"),
    ("voltage", 1.6),
    ("temperature", 100),
    ("temperature", 25.6),
    ("voltage", 1.806),
])
def test_corner_disagrees(header, key, value):
    with pytest.raises(CornerError) as caught:
        match_corner({"name": "tt", key: value}, header)
    assert f"asks for {key} {value}" in complaint(caught, header.path)


PAD = Path(__file__).parent / "fixtures" / "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.cut.lib"
PAD_CELL = "sky130_fd_io__top_gpiov2"
PAD_LIBRARY = '"sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30"'
PAD_CONDITIONS = "tt_tt_1p80v_x_3p30v_025C"
PAD_TRAILER = '\t}\n\t default_operating_conditions : "tt_tt_1p80v_x_3p30v_025C";\n}\n'
VDDIO = '\tvoltage_map("VDDIO",3.300000);\n'
OUT = {"direction": "input", "related_power_pin": "VCCHIB", "related_ground_pin": "VSSD"}
DM_BUS = (
    "\t\tbus (DM) {\n"
    "\t\t\tdirection : input;\n"
    "\t\t\trelated_power_pin : VCCD;\n"
    "\t\t\trelated_ground_pin : VSSD;\n"
    '\t\t\tpin ("DM[1]") {\n'
    '\t\t\t\trelated_power_pin : "VCCHIB";\n'
    "\t\t\t}\n"
    "\t\t}\n"
)


@pytest.fixture
def pad(tmp_path):
    def write(*edits):
        text = PAD.read_text()
        for old, new, count in edits:
            assert text.count(old) == count, f"{old!r} is not in the fixture {count} times"
            text = text.replace(old, new)
        path = tmp_path / PAD.name
        path.write_text(text)
        return path
    return write


def kit_folder(library):
    require_pdk()
    return Path(os.environ["PDK_ROOT"], "sky130A", "libs.ref", library, "lib")


def check_pad_tt(header):
    assert header.library == PAD_LIBRARY.strip('"')
    assert header.process == "tt"
    assert header.temperature == 25.0
    assert header.voltage == 1.8
    assert header.operating_conditions == PAD_CONDITIONS
    assert header.attributes["capacitive_load_unit"] == [1.0, "pf"]
    assert header.farad == pytest.approx(1e-12, rel=1e-12)
    assert header.voltage_map["VDDIO"] == 3.3
    assert header.voltage_map["VCCD"] == 1.8
    assert header.threshold("rise") == 0.5
    assert header.threshold("fall") == 0.5


def test_pad_fixture_reads():
    text = PAD.read_text()
    assert text.index("default_operating_conditions") > text.index("cell (")
    check_pad_tt(read_header(PAD))


def test_pad_conditions_missing(pad):
    path = pad(('\t default_operating_conditions : "tt_tt_1p80v_x_3p30v_025C";\n', "", 1))
    with pytest.raises(CornerError) as caught:
        read_header(path)
    assert "attribute default_operating_conditions is missing" in complaint(caught, path)


def test_pad_cell_unclosed(pad):
    path = pad((PAD_TRAILER, PAD_TRAILER[3:], 1))
    with pytest.raises(CornerError) as caught:
        read_header(path)
    assert "does not parse" in complaint(caught, path)
    assert f"cell ({PAD_CELL}) of line 145 took the last brace of the file" in complaint(caught, path)
    with pytest.raises(CornerError) as caught:
        read_cell_pins(path, PAD_CELL)
    assert f"cell {PAD_CELL} cannot be read" in complaint(caught, path)


@pytest.mark.parametrize("old, new, fault", [
    ('\ttime_unit : "1ns";\n', '\ttime_unit : "1ns;\n', "string is not closed"),
    (PAD_TRAILER, PAD_TRAILER + "/* trailing\n", "comment is not closed"),
    (PAD_TRAILER, PAD_TRAILER + "}\n", "closing brace outside any group"),
    (PAD_TRAILER, PAD_TRAILER + "nom_voltage : 1.8;\n", "text follows the library group"),
    (PAD_TRAILER, PAD_TRAILER + 'library ("nokit") {\n}\n', "stands after the library group"),
], ids=["open string", "open comment", "extra closing brace", "text after", "second library"])
def test_pad_braces_garbled(pad, old, new, fault):
    path = pad((old, new, 1))
    with pytest.raises(CornerError) as caught:
        read_header(path)
    assert "library group does not parse" in complaint(caught, path)
    assert fault in complaint(caught, path)


@pytest.mark.parametrize("old, new", [
    ('\tdate : "localtime";\n', '\tdate : "local { \\\n time";\n'),
    ("\t\tarea : 15000.000000;\n", "\t\tarea : 15000.000000; /* } */\n"),
    ('\tcell ("sky130_fd_io__top_gpiov2") {\n', "\tcell\t(sky130_fd_io__top_gpiov2)\t{\n"),
], ids=["brace in a continued string", "brace in a comment", "bare cell name with tabs"])
def test_pad_braces_that_do_not_count(pad, old, new):
    path = pad((old, new, 1))
    check_pad_tt(read_header(path))
    assert read_cell_pins(path, PAD_CELL) == {"OUT": OUT}


@pytest.mark.parametrize("io, good", [("3v30", True), ("3v00", False)])
def test_pad_library_names_other_vddio(pad, io, good):
    path = pad((PAD_LIBRARY, PAD_LIBRARY.replace("3v30", io), 1))
    if good:
        check_pad_tt(read_header(path))
    else:
        with pytest.raises(CornerError) as caught:
            read_header(path)
        assert "attribute library" in complaint(caught, path)
        assert "names VDDIO 3 V, but voltage_map VDDIO is 3.3" in complaint(caught, path)


def test_pad_conditions_name_other_vddio(pad):
    path = pad(("_x_3p30v_", "_x_3p00v_", 2))
    with pytest.raises(CornerError) as caught:
        read_header(path)
    assert "attribute default_operating_conditions (tt_tt_1p80v_x_3p00v_025C) names VDDIO 3 V" in complaint(caught, path)


@pytest.mark.parametrize("volts, good", [(3.304, True), (3.296, True), (3.306, False), (3.294, False)])
def test_pad_vddio_tolerance(pad, volts, good):
    path = pad((VDDIO, f'\tvoltage_map("VDDIO",{volts});\n', 1))
    if good:
        assert read_header(path).voltage_map["VDDIO"] == volts
    else:
        with pytest.raises(CornerError) as caught:
            read_header(path)
        assert f"voltage_map VDDIO is {volts:g}" in complaint(caught, path)


@pytest.mark.parametrize("volts, good", [(1.804, True), (1.796, True), (1.806, False), (1.794, False)])
def test_pad_voltage_tolerance(pad, volts, good):
    path = pad(("\t\tvoltage : 1.800000;\n", f"\t\tvoltage : {volts};\n", 1))
    if good:
        assert read_header(path).voltage == volts
    else:
        with pytest.raises(CornerError) as caught:
            read_header(path)
        assert f"operating_conditions.voltage is {volts:g}" in complaint(caught, path)


def test_pad_without_vddio(pad):
    path = pad((VDDIO, "", 1))
    with pytest.raises(CornerError) as caught:
        read_header(path)
    assert "attribute voltage_map has no VDDIO" in complaint(caught, path)


def pair_edits(library_pair, conditions_pair):
    return (
        ("_tt_tt_025C_", f"_{library_pair}_025C_", 1),
        ("tt_tt_1p80v_", f"{conditions_pair}_1p80v_", 2),
    )


@pytest.mark.parametrize("pair, process", [("tt_tt", "tt"), ("ss_ss", "ss"), ("ff_ss", "ff_ss"), ("ss_ff", "ss_ff")])
def test_pad_process_pair(pad, pair, process):
    assert read_header(pad(*pair_edits(pair, pair))).process == process


@pytest.mark.parametrize("library_pair, conditions_pair", [("ff_ss", "ss_ff"), ("ss_ff", "ff_ss")])
def test_pad_process_pairs_disagree(pad, library_pair, conditions_pair):
    path = pad(*pair_edits(library_pair, conditions_pair))
    with pytest.raises(CornerError) as caught:
        read_header(path)
    assert f"names process {conditions_pair}, not {library_pair}" in complaint(caught, path)


def test_mixed_pair_corner(pad):
    header = read_header(pad(*pair_edits("ff_ss", "ff_ss")))
    assert match_corner({"name": "fs", "process": "ff_ss"}, header).process == "ff_ss"
    with pytest.raises(CornerError) as caught:
        match_corner({"name": "ff", "process": "ff"}, header)
    assert "corner ff asks for process ff, but the header gives ff_ss" in complaint(caught, header.path)


@pytest.mark.parametrize("text, parsed", [
    ("sky130_fd_io__top_gpiov2_ss_ss_n40C_1v60_1v65_nointpwr", ("ss", -40.0, 1.6)),
    ("ss_ss_1p60v_x_1p65v_n40C", ("ss", -40.0, 1.6)),
    ("ff_ss_1p95v_x_1p65v_100C", ("ff_ss", 100.0, 1.95)),
    ("sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise", ("ff", -40.0, 1.95)),
    ("tt_025C_1v80", ("tt", 25.0, 1.8)),
    ("tt_tt_1p80v_3p30v_025C", None),
    ("tt_tt_025C_1v80", None),
    ("sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30_nokit", None),
], ids=["pad library", "pad conditions", "mixed pair", "core suffix", "core", "no x", "pair without vddio", "pad suffix"])
def test_corner_names(text, parsed):
    assert parse_corner_name(text) == parsed


def test_pad_cell_pins():
    assert read_cell_pins(PAD, PAD_CELL) == {"OUT": OUT}


def test_cell_not_in_file():
    assert read_cell_pins(PAD, "nokit_cell") is None


def test_cell_pins_missing_file(tmp_path):
    path = tmp_path / PAD.name
    with pytest.raises(CornerError, match=re.escape(str(path))):
        read_cell_pins(path, PAD_CELL)


def test_bus_members_inherit(pad):
    path = pad(("\t\tpin (OUT) {\n", DM_BUS + "\t\tpin (OUT) {\n", 1))
    pins = read_cell_pins(path, PAD_CELL)
    assert list(pins) == ["DM[1]", "OUT"]
    assert pins["DM[1]"] == {"direction": "input", "related_power_pin": "VCCHIB", "related_ground_pin": "VSSD"}


@pytest.mark.parametrize("old, new, fault", [
    ('\t\t\tdirection : "input";\n', "", "pin OUT: attribute direction is missing"),
    ('\t\t\tdirection : "input";\n', "\t\t\tdirection : ;\n", "pin OUT: attribute direction (;) is garbled"),
    ('\t\t\trelated_power_pin : "VCCHIB";\n', '\t\t\trelated_power_pin : "VCCD_NOKIT";\n',
     "attribute related_power_pin (VCCD_NOKIT) is no pg_pin"),
    ('\t\t\trelated_ground_pin : "VSSD";\n', '\t\t\trelated_ground_pin "VSSD";\n', "does not parse"),
    ("\t\tpin (OUT) {\n", '\t\tpin ("OUT") {\n\t\t\tdirection : "input";\n\t\t}\n\t\tpin (OUT) {\n', "has pin OUT twice"),
], ids=["no direction", "bare semicolon", "unknown supply", "no colon", "pin twice"])
def test_cell_pins_garbled(pad, old, new, fault):
    path = pad((old, new, 1))
    with pytest.raises(CornerError) as caught:
        read_cell_pins(path, PAD_CELL)
    assert f"cell {PAD_CELL}" in complaint(caught, path)
    assert fault in complaint(caught, path)


def test_cell_pins_follow_the_file(pad):
    path = pad()
    first = read_cell_pins(path, PAD_CELL)
    first["OUT"]["direction"] = "output"
    assert read_cell_pins(path, PAD_CELL) == {"OUT": OUT}

    modified = path.stat().st_mtime_ns
    path.write_text(path.read_text().replace('related_power_pin : "VCCHIB";', 'related_power_pin : "VCCD";'))
    os.utime(path, ns=(modified + 10**9, modified + 10**9))
    assert read_cell_pins(path, PAD_CELL)["OUT"]["related_power_pin"] == "VCCD"


def test_core_cell_pins():
    path = kit_folder("sky130_fd_sc_hd") / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    supplies = {"related_power_pin": "VPWR", "related_ground_pin": "VGND"}
    assert read_cell_pins(path, "sky130_fd_sc_hd__ebufn_2") == {
        "A": {"direction": "input", **supplies},
        "TE_B": {"direction": "input", **supplies},
        "Z": {"direction": "output", **supplies},
    }
    assert read_cell_pins(path, "nokit_cell") is None
    check_tt(read_header(path))


@pytest.mark.parametrize("name, cell, pin, supplies", [
    ("sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib", "sky130_fd_io__top_gpiov2", "DM[2]", ("input", "VCCD", "VSSD")),
    ("sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib", "sky130_fd_io__top_gpiov2", "PAD", ("inout", "VDDIO", "VSSIO")),
    ("sky130_fd_io__top_xres4v2_tt_tt_025C_1v80_3v30.lib", "sky130_fd_io__top_xres4v2", "PAD", ("inout", "VDDIO", "VSSIO")),
    ("sky130_fd_io__top_xres4v2_tt_tt_025C_1v80_3v30.lib", "sky130_fd_io__top_xres4v2", "XRES_H_N", ("output", "VDDIO_Q", "VSSD")),
])
def test_kit_pad_files(name, cell, pin, supplies):
    path = kit_folder("sky130_fd_io") / name
    header = read_header(path)
    assert (header.process, header.temperature, header.voltage) == ("tt", 25.0, 1.8)
    assert header.operating_conditions == PAD_CONDITIONS
    assert header.voltage_map["VDDIO"] == 3.3
    entry = read_cell_pins(path, cell)[pin]
    assert (entry["direction"], entry["related_power_pin"], entry["related_ground_pin"]) == supplies


def test_kit_pad_corners():
    folder = kit_folder("sky130_fd_io")
    paths = sorted(folder.glob("sky130_fd_io__top_gpiov2_*.lib")) + sorted(folder.glob("sky130_fd_io__top_xres4v2_*.lib"))
    assert paths, f"{folder} holds no gpiov2 or xres4v2 Liberty"
    for path in paths:
        header = read_header(path)
        named = parse_corner_name(path.stem)
        assert (header.process, header.temperature, header.voltage) == named, path
