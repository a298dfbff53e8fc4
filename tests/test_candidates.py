import pytest

from conftest import HEADER
from imprint_pins.corners import read_header
from imprint_pins.liberty import LibertyError, publish
from imprint_pins.readback import ReadBackError
from imprint_pins.selection import select
from test_readback import PARTS, core_cell, table_of


def publish_to(tmp_path, table):
    place = tmp_path / "lib" / "core_tt.lib"
    return place, publish(place, tmp_path / "candidates", read_header(HEADER), "sample_tt", "tt", [core_cell()],
                          select(table), table, "test")


def test_library_copied_after_check(tmp_path):
    place, written = publish_to(tmp_path, table_of())

    candidate = tmp_path / "candidates" / "core_tt.lib"
    assert written == place
    assert place.read_text() == candidate.read_text()
    assert 'pin ("Z")' in place.read_text()


def test_failed_check_leaves_library_out(tmp_path):
    place, _ = publish_to(tmp_path, table_of())
    assert place.exists()

    # Z's largest-C1 state with a C that its own parts do not weigh to
    table = table_of()
    rows = (table.pin == "Z") & (table.state == "A=0,TE_B=1") & (table.edge == "rise")
    table.loc[rows, "c_ff"] *= 1.02
    with pytest.raises(ReadBackError, match="sky130_fd_sc_hd__ebufn_2 Z rise"):
        publish_to(tmp_path, table)

    assert not place.exists()
    assert (tmp_path / "candidates" / "core_tt.lib").exists()


def test_missing_results_keep_library_out(tmp_path):
    table = table_of({key: value for key, value in PARTS.items() if key[0] != "TE_B"})
    with pytest.raises(LibertyError, match="TE_B at tt: no selection"):
        publish_to(tmp_path, table)
    assert not (tmp_path / "lib" / "core_tt.lib").exists()
