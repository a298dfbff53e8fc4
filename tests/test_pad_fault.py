import sys

import pandas as pd
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tests" / "faults"))
from pad_fault import main, precondition  # noqa: E402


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
