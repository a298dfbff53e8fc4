import pandas as pd
import pytest

from imprint_pins.agree import AgreeError, compare_runs, gap_pct
from imprint_pins.cli import main


def rows(*values, state="A=0", bench="charge"):
    return pd.DataFrame([{"cell": "pad", "pin": "PAD", "state": state, "edge": edge, "corner": "tt", "bench": bench,
                          "c_ff": c, "cpred_ff": cpred, "settled_ff": None}
                         for edge, (c, cpred) in zip(("rise", "fall"), values)])


def test_gap_against_a_hand_count():
    # 201 and 199 fF: 2 fF over a mean of 200 fF
    assert gap_pct(201.0, 199.0) == pytest.approx(1.0)
    assert gap_pct(199.0, 201.0) == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [(100.0, 100.49), (100.49, 100.0)])
def test_just_inside(first, second):
    misses, compared = compare_runs(rows((first, 90.0), (50.0, 40.0)), rows((second, 90.0), (50.0, 40.0)), 0.5)
    assert misses == [] and compared == 4


@pytest.mark.parametrize("first, second", [(100.0, 100.51), (100.51, 100.0)])
def test_just_past(first, second):
    misses, _ = compare_runs(rows((first, 90.0), (50.0, 40.0)), rows((second, 90.0), (50.0, 40.0)), 0.5)
    assert [(key[3], figure) for key, figure, _ in misses] == [("rise", "c_ff")]


def test_prediction_is_held_too():
    misses, _ = compare_runs(rows((100.0, 90.0), (50.0, 40.0)), rows((100.0, 91.0), (50.0, 40.0)), 0.5)
    assert [figure for _, figure, _ in misses] == ["cpred_ff"]


def test_row_missing_from_the_first_run_fails():
    with pytest.raises(AgreeError, match="no row"):
        compare_runs(rows((100.0, 90.0), (50.0, 40.0)), rows((100.0, 90.0), (50.0, 40.0), state="A=1"), 0.5)


@pytest.mark.parametrize("value", [float("nan"), -3.0])
def test_garbled_figure_fails(value):
    with pytest.raises(AgreeError, match="not two capacitances of at least 0"):
        compare_runs(rows((100.0, 90.0), (50.0, 40.0)), rows((value, 90.0), (50.0, 40.0)), 0.5)


@pytest.mark.parametrize("first, second", [(100.0, 0.0), (0.0, 100.0)])
def test_no_capacitance_against_some(first, second):
    # a pin read as no capacitance in one run and 100 fF in the other is 200% apart, never a pass
    misses, _ = compare_runs(rows((first, 90.0), (50.0, 40.0)), rows((second, 90.0), (50.0, 40.0)), 0.5)
    assert [(key[3], figure, gap) for key, figure, gap in misses] == [("rise", "c_ff", pytest.approx(200.0))]


def test_no_capacitance_in_both():
    misses, compared = compare_runs(rows((0.0, 0.0), (0.0, 0.0)), rows((0.0, 0.0), (0.0, 0.0)), 0.5)
    assert misses == [] and compared == 4


def test_prediction_in_one_run_only_fails():
    with pytest.raises(AgreeError):
        compare_runs(rows((100.0, 90.0), (50.0, 40.0)), rows((100.0, None), (50.0, 40.0)), 0.5)


def test_empty_run_and_missing_column_fail():
    with pytest.raises(AgreeError, match="no result rows"):
        compare_runs(rows((100.0, 90.0), (50.0, 40.0)), pd.DataFrame(), 0.5)
    with pytest.raises(AgreeError, match="no column c_ff"):
        compare_runs(rows((100.0, 90.0), (50.0, 40.0)).drop(columns="c_ff"), rows((100.0, 90.0), (50.0, 40.0)), 0.5)


def test_cell_with_no_rows_fails():
    with pytest.raises(AgreeError, match="no rows of other"):
        compare_runs(rows((100.0, 90.0), (50.0, 40.0)), rows((100.0, 90.0), (50.0, 40.0)), 0.5, cells=["other"])


def test_command(tmp_path, capsys):
    rows((100.0, 90.0), (50.0, 40.0)).to_csv(tmp_path / "a.csv", index=False)
    rows((100.6, 90.0), (50.0, 40.0)).to_csv(tmp_path / "b.csv", index=False)
    assert main(["agree", str(tmp_path / "a.csv"), str(tmp_path / "a.csv"), "--within", "0.5"]) == 0
    assert main(["agree", str(tmp_path / "a.csv"), str(tmp_path / "b.csv"), "--within", "0.5"]) == 1
    assert "c_ff differs by 0.598%" in capsys.readouterr().err
    assert main(["agree", str(tmp_path / "a.csv"), str(tmp_path / "missing.csv"), "--within", "0.5"]) == 1


def test_row_missing_from_the_second_run_fails():
    first = pd.concat([rows((100.0, 90.0), (50.0, 40.0)), rows((100.0, 90.0), (50.0, 40.0), state="A=1")])
    with pytest.raises(AgreeError, match="the second run has no row pad PAD A=1"):
        compare_runs(first, rows((100.0, 90.0), (50.0, 40.0)), 0.5)


@pytest.mark.parametrize("limit", [float("nan"), float("inf"), -0.1, True, "0.5"])
def test_garbled_limit_fails(limit):
    with pytest.raises(AgreeError, match="is not a percentage"):
        compare_runs(rows((100.0, 90.0), (50.0, 40.0)), rows((100.0, 90.0), (50.0, 40.0)), limit)
