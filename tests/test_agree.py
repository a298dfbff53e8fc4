import pandas as pd
import pytest

from conftest import ROOT
from imprint_pins.agree import AgreeError, compare_report, compare_runs, gap_pct, report_figures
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


CASE = ROOT / "tests" / "cases" / "report_two_pins.md"
PAD_CELL = "sky130_fd_io__top_gpiov2"
REPORTED = {("OUT", "A=0,B=1", "rise"): 11.23, ("OUT", "A=0,B=1", "fall"): 11.23,
            ("PAD", "A=1,B=0,C@hold=1", "fall"): 571.6, ("PAD", "A=0,B=0", "rise"): 608.3}


def remeasured(changes=None, drop=None):
    """Charge rows of the case report's states at its own figures, with some changed (key: factor)."""
    rows = []
    for key, value in REPORTED.items():
        if key == drop:
            continue
        pin, state, edge = key
        rows.append({"cell": PAD_CELL, "pin": pin, "state": state, "edge": edge, "corner": "tt", "bench": "charge",
                     "c_ff": value * (changes or {}).get(key, 1.0), "cpred_ff": float("nan"),
                     "settled_ff": float("nan")})
    # the other edge of PAD's largest state, which the report gives no figure of
    rows.append({"cell": PAD_CELL, "pin": "PAD", "state": "A=0,B=0", "edge": "fall", "corner": "tt", "bench": "charge",
                 "c_ff": 590.0, "cpred_ff": float("nan"), "settled_ff": float("nan")})
    return pd.DataFrame(rows)


def test_report_figures_of_the_case():
    assert report_figures(CASE.read_text(), "case") == REPORTED


@pytest.mark.parametrize("key", sorted(REPORTED))
@pytest.mark.parametrize("factor", [1.006, 0.994])
def test_figure_changed_by_six_tenths_fails(key, factor):
    misses, compared = compare_report(REPORTED, remeasured({key: factor}), PAD_CELL, 0.5)
    assert compared == 4
    assert [miss[0] for miss in misses] == [key]
    assert misses[0][3] == pytest.approx(0.6, rel=1e-6)


@pytest.mark.parametrize("key", sorted(REPORTED))
@pytest.mark.parametrize("factor", [1.004, 0.996])
def test_figure_changed_by_four_tenths_passes(key, factor):
    misses, compared = compare_report(REPORTED, remeasured({key: factor}), PAD_CELL, 0.5)
    assert (misses, compared) == ([], 4)


def test_reported_state_not_remeasured_fails():
    with pytest.raises(AgreeError, match=r"0 charge rows of .* PAD \[A=1,B=0,C@hold=1\] fall"):
        compare_report(REPORTED, remeasured(drop=("PAD", "A=1,B=0,C@hold=1", "fall")), PAD_CELL, 0.5)


def test_pin_without_report_table_fails():
    frame = remeasured()
    frame.loc[len(frame)] = {"cell": PAD_CELL, "pin": "OE_N", "state": "A=0", "edge": "rise", "corner": "tt",
                             "bench": "charge", "c_ff": 8.9, "cpred_ff": float("nan"), "settled_ff": float("nan")}
    with pytest.raises(AgreeError, match="no figures of sky130_fd_io__top_gpiov2 OE_N"):
        compare_report(REPORTED, frame, PAD_CELL, 0.5)


def test_no_rows_of_the_cell_fails():
    with pytest.raises(AgreeError, match="no charge rows of nokit_pad"):
        compare_report(REPORTED, remeasured(), "nokit_pad", 0.5)


@pytest.mark.parametrize("old, new, message", [
    ("571.6 (A=1,B=0,C@hold=1, fall)", "571.6 (A=1,B=0,C@hold=1)", "not a figure with its state and edge"),
    ("571.6 (A=1,B=0,C@hold=1, fall)", "57.1.6 (A=1,B=0,C@hold=1, fall)", "not a number"),
    ("| 588.5 |", "|", "cells where the table has"),
    ("11.23 (A=0,B=1, fall) | 11.23 | 11.23 (A=0,B=1, fall)", "11.23 (A=0,B=1, fall) | 11.23 | 11.24 (A=0,B=1, fall)",
     "stands as 11.23 and 11.24"),
])
def test_garbled_report_fails(old, new, message):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(AgreeError, match=message):
        report_figures(text.replace(old, new, 1), "case")


def test_report_without_figures_fails():
    with pytest.raises(AgreeError, match="no pin table"):
        report_figures("# a report\n\nno tables here\n", "case")


def test_recheck_command(tmp_path, capsys):
    results = tmp_path / "results.csv"
    remeasured({("PAD", "A=0,B=0", "rise"): 1.006}).to_csv(results, index=False)
    assert main(["recheck", str(CASE), str(results), "--cell", PAD_CELL, "--within", "0.5"]) == 1
    assert "PAD [A=0,B=0] rise" in capsys.readouterr().err
    remeasured().to_csv(results, index=False)
    assert main(["recheck", str(CASE), str(results), "--cell", PAD_CELL, "--within", "0.5"]) == 0
