import sys

import pandas as pd
import pytest

from conftest import ROOT
from imprint_pins import config as configuration
from imprint_pins.pending import read_pending, unlisted

sys.path.insert(0, str(ROOT / "tests" / "faults"))
from pad_fault import EXPECTED, cut_config, main, precondition  # noqa: E402


def rows(values):
    """Charge rows given as (state, edge, C, C1) in fF."""
    return pd.DataFrame([{"state": state, "edge": edge, "c_ff": c, "c1_ff": c1} for state, edge, c, c1 in values])


@pytest.mark.parametrize("fall_c1, met", [(105.3, True), (105.2, False), (94.9, True), (95.1, False)])
def test_swap_just_past_five_percent(fall_c1, met):
    table = rows([("A=0", "rise", 100, 100.0), ("A=0", "fall", 100, fall_c1)])
    assert (precondition("swap", table, "PAD") is None) == met


@pytest.mark.parametrize("first, second", [(10.0, 15.1), (15.1, 10.0)])
def test_swap_floor_of_five_femtofarads_both_orders(first, second):
    assert precondition("swap", rows([("-", "rise", 12, first), ("-", "fall", 12, second)]), "X") is None
    near = rows([("-", "rise", 12, first), ("-", "fall", 12, first + 4.9 * (1 if second > first else -1))])
    assert "not more than 5 fF apart" in precondition("swap", near, "X")


@pytest.mark.parametrize("order", [1, -1])
def test_exchange_spread_both_orders(order):
    values = [("A=0", edge, c, c) for edge in ("rise", "fall") for c in (100.0, 110.0)][::order]
    assert precondition("exchange", rows(values), "PAD") is None
    narrow = [("A=0", edge, c, c) for edge in ("rise", "fall") for c in (100.0, 104.0)][::order]
    assert "not more than" in precondition("exchange", rows(narrow), "PAD")


def test_exchange_needs_two_states():
    assert "1 state, not two or more" in precondition("exchange", rows([("-", "rise", 50, 50), ("-", "fall", 50, 50)]), "X")


def test_no_rows():
    assert "has no charge rows" in precondition("swap", rows([]), "X")


def test_garbled_arguments(capsys):
    assert main(["flip", "cell", "PAD"]) == 2
    assert main(["swap", "cell"]) == 2


@pytest.mark.parametrize("cell, pin", [("sky130_fd_io__top_xres4v2", "PAD"), ("sky130_fd_io__top_xres4v2", "FILT_IN_H")])
def test_cut_of_the_sample_is_one_pad_pin_in_run_ci(tmp_path, cell, pin):
    path = tmp_path / "cut.toml"
    path.write_text(cut_config((ROOT / "configs" / "ci.toml").read_text(), cell, pin))
    cut = configuration.load(path, root=ROOT)
    sample = configuration.load(ROOT / "configs" / "ci.toml", root=ROOT)
    assert cut["build"] == sample["build"] and cut["cells"] == []
    assert [entry["name"] for entry in cut["pads"]] == [cell] and cut["pads"][0]["pins"] == [pin]
    entry = next(entry for entry in sample["pads"] if entry["name"] == cell)
    assert {**cut["pads"][0], "pins": None} == {**entry, "pins": None}
    for key in ("corners", "charge", "resistor", "benches", "models"):
        assert cut[key] == sample[key], key


def test_cut_of_a_pad_not_in_the_sample():
    with pytest.raises(SystemExit, match="0 \\[\\[pad\\]\\] entries named nokit_pad"):
        cut_config((ROOT / "configs" / "ci.toml").read_text(), "nokit_pad", "PAD")


def test_expected_complaint_is_the_one_the_run_prints(tmp_path):
    # the cut's median is never on the pad's pending row, and that one complaint is what the run prints
    pending = tmp_path / "pending"
    pending.write_text("imprint-pins:pad:sky130_fd_io__top_xres4v2   withheld at tt: kit median error 73.3%\n")
    problem = unlisted(read_pending(pending), "imprint-pins:pad:sky130_fd_io__top_xres4v2", ["61.2%"])
    line = f"error: sky130_fd_io__top_xres4v2 is withheld at tt, and {problem}"
    assert EXPECTED.fullmatch(line)
    assert not EXPECTED.fullmatch("error: read-back: sky130_fd_io__top_xres4v2 PAD receiver_capacitance1_rise is 1 fF")
