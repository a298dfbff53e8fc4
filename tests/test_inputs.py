import pytest

from conftest import ROOT
from imprint_pins import config as configuration
from imprint_pins.netlists import NetlistError, lef_area, read_subckt


def test_config_missing(tmp_path):
    with pytest.raises(configuration.ConfigError, match="no such configuration"):
        configuration.load(tmp_path / "none.toml", root=ROOT)


def test_config_garbled(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text('run = "x"\n[[corner]\n')
    with pytest.raises(configuration.ConfigError, match="bad.toml"):
        configuration.load(path, root=ROOT)


def test_config_unknown_key(tmp_path):
    text = (ROOT / "configs" / "ci.toml").read_text().replace("[[corner]]", "[[corner]]\nvoltge = 1.8", 1)
    path = tmp_path / "typo.toml"
    path.write_text(text)
    with pytest.raises(configuration.ConfigError, match="unknown key voltge"):
        configuration.load(path, root=ROOT)


def test_config_without_cells(tmp_path):
    text = (ROOT / "configs" / "ci.toml").read_text().split("[[cell]]")[0]
    path = tmp_path / "empty.toml"
    path.write_text(text)
    with pytest.raises(configuration.ConfigError, match="no \\[\\[cell\\]\\]"):
        configuration.load(path, root=ROOT)


def test_subckt_found():
    _, ports = read_subckt(ROOT / "tests/cases/cap100f.spice", "cap100f")
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR"]


def test_subckt_missing(tmp_path):
    with pytest.raises(NetlistError, match="no subcircuit nokit_buf"):
        read_subckt(ROOT / "tests/cases/cap100f.spice", "nokit_buf")
    with pytest.raises(NetlistError, match="no such netlist"):
        read_subckt(tmp_path / "none.spice", "cap100f")


def test_subckt_without_ends(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text(".subckt cut A VGND\nc1 A VGND 1f\n")
    with pytest.raises(NetlistError, match="no .ends"):
        read_subckt(path, "cut")


def test_lef_area(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text("MACRO one\n  SIZE 0.460 BY 2.720 ;\nEND one\nMACRO two\n  SIZE 5.520 BY 2.720 ;\nEND two\n")
    assert lef_area(path, "two") == pytest.approx(15.0144)
    assert lef_area(path, "one") == pytest.approx(1.2512)


def test_lef_garbled_and_missing(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text("MACRO one\n  SIZE 0.460 X 2.720 ;\nEND one\n")
    with pytest.raises(NetlistError, match="does not parse"):
        lef_area(path, "one")
    with pytest.raises(NetlistError, match="no SIZE for MACRO two"):
        lef_area(path, "two")
    with pytest.raises(NetlistError, match="no such LEF"):
        lef_area(tmp_path / "none.lef", "one")
