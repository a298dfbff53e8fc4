from pathlib import Path

import pytest

from imprint_pins.pending import GATE, PendingError, Row, missed_gates, read_pending, unlisted

PROJECT_PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"

GOOD = """\
# rows a key and its reason

imprint-pins:bench:ebufn_2:Z   three-state output still waits for its bench
   imprint-pins:gate:buf_8:A  rise and fall C differ by 1.2%
imprint-pins:gate:ebufn_2:TE_B[0] slew table out of range

  # indented comment
imprint-pins:gateway:buf_8 not a gate, only a similar name
"""


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows(tmp_path):
    rows = read_pending(write(tmp_path, GOOD))
    assert rows == [
        Row("imprint-pins:bench:ebufn_2:Z", "three-state output still waits for its bench"),
        Row("imprint-pins:gate:buf_8:A", "rise and fall C differ by 1.2%"),
        Row("imprint-pins:gate:ebufn_2:TE_B[0]", "slew table out of range"),
        Row("imprint-pins:gateway:buf_8", "not a gate, only a similar name"),
    ]


def test_missed_gates(tmp_path):
    gates = missed_gates(read_pending(write(tmp_path, GOOD)))
    assert [row.key for row in gates] == ["imprint-pins:gate:buf_8:A", "imprint-pins:gate:ebufn_2:TE_B[0]"]
    assert all(row.key.startswith(GATE) for row in gates)


def test_empty_list(tmp_path):
    rows = read_pending(write(tmp_path, "# nothing pending\n\n"))
    assert rows == []
    assert missed_gates(rows) == []


def test_missing_file(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        read_pending(tmp_path / "pending")


@pytest.mark.parametrize("line", [
    "imprint-pins:bench:buf_8",
    "imprint-pins:bench:buf_8   ",
    "imprint-pins:bench:buf_8\t",
], ids=["bare", "trailing spaces", "trailing tab"])
def test_row_without_reason(tmp_path, line):
    path = write(tmp_path, GOOD + line + "\n")
    with pytest.raises(PendingError, match=":9:"):
        read_pending(path)


@pytest.mark.parametrize("key", [
    "imprint-pins",
    "imprint-pins:",
    "imprint-pins::gate",
    ":gate:buf_8",
    "imprint pins:gate:buf_8",
    "imprint-pins:gate:buf_8,A",
    "imprint-pins:gate:buf_8=A",
])
def test_garbled_key(tmp_path, key):
    path = write(tmp_path, f"{key} some reason\n")
    with pytest.raises(PendingError, match=":1:"):
        read_pending(path)


def test_key_twice(tmp_path):
    path = write(tmp_path, GOOD + "imprint-pins:gate:buf_8:A  another reason\n")
    with pytest.raises(PendingError, match="imprint-pins:gate:buf_8:A stands twice"):
        read_pending(path)


def test_project_pending_holds_no_gate():
    assert PROJECT_PENDING.is_file(), f"{PROJECT_PENDING} is missing"
    rows = read_pending(PROJECT_PENDING)
    assert missed_gates(rows) == []


WITHHELD = [Row("imprint-pins:pad:sky130_fd_io__top_xres4v2", "withheld at tt: kit median error 61.3% over 25%")]


def test_withheld_pad_listed_with_its_figure():
    assert unlisted(WITHHELD, "imprint-pins:pad:sky130_fd_io__top_xres4v2", ["61.3%"]) is None


@pytest.mark.parametrize("key, figures, message", [
    ("imprint-pins:pad:sky130_fd_io__top_gpiov2", ["61.3%"], "has no row imprint-pins:pad:sky130_fd_io__top_gpiov2"),
    ("imprint-pins:pad:sky130_fd_io__top_xres4v2", ["61.4%"], "does not give the measured 61.4%"),
    ("imprint-pins:pad:sky130_fd_io__top_xres4v2", ["61.3%", "2.0%"], "does not give the measured 2.0%"),
    ("imprint-pins:pad:sky130_fd_io__top_xres4v2", ["1.3%"], "does not give the measured 1.3%"),
])
def test_withheld_pad_not_listed(key, figures, message):
    assert message in unlisted(WITHHELD, key, figures)


STATES = [Row("imprint-pins:pad:sky130_fd_io__top_xres4v2", "14 states of PAD_A_ESD_H fail, median 73.3%")]


@pytest.mark.parametrize("figure", ["4 states of PAD", "14 states of PAD", "4 states of PAD_A_ESD_H", "3.3%"])
def test_figure_found_only_whole(figure):
    assert "does not give the measured" in unlisted(STATES, STATES[0].key, [figure])


def test_whole_figures_found():
    assert unlisted(STATES, STATES[0].key, ["14 states of PAD_A_ESD_H", "73.3%"]) is None
