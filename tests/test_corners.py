import re
from pathlib import Path

import pytest

from imprint_pins.corners import CornerError, match_corner, read_header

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
