import math
from pathlib import Path

import pandas as pd
import pytest

from imprint_pins.compare import (EXTRACTED_BOUND_PCT, PLAIN_BOUND_PCT, ShippedError, compare_shipped, kit_median,
                                  shipped_pins)
from imprint_pins.selection import select

FIXTURES = Path(__file__).parent / "fixtures"
XRES = FIXTURES / "sky130_fd_io__top_xres4v2_tt_tt_025C_1v80_3v30.disable_pullup.lib"
GPIO = FIXTURES / "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.pad.lib"
XRES_CELL = "sky130_fd_io__top_xres4v2"
GPIO_CELL = "sky130_fd_io__top_gpiov2"
PAD_CAPACITANCE = "\t\t\tcapacitance : 1.117215;\n"


def edited(tmp_path, fixture, *changes):
    text = fixture.read_text()
    for old, new in changes:
        assert text.count(old) == 1, f"{old!r} is not once in {fixture.name}"
        text = text.replace(old, new)
    path = tmp_path / fixture.name
    path.write_text(text)
    return path


def measured(cell, states, corner="tt"):
    """Selection of per-state rows given as (pin, edge, state, fF)."""
    frame = pd.DataFrame([
        {"cell": cell, "pin": pin, "corner": corner, "edge": edge, "state": state, "c_ff": c}
        for pin, edge, state, c in states
    ])
    return select(frame)


def figure_row(rows, pin, figure):
    row = rows[(rows["pin"] == pin) & (rows["figure"] == figure)]
    assert len(row) == 1
    return row.iloc[0]


def pullup(rise, fall):
    """DISABLE_PULLUP_H measured in two states per edge."""
    return measured(XRES_CELL, [
        ("DISABLE_PULLUP_H", "rise", "ENABLE_H=0", rise[0]),
        ("DISABLE_PULLUP_H", "rise", "ENABLE_H=1", rise[1]),
        ("DISABLE_PULLUP_H", "fall", "ENABLE_H=0", fall[0]),
        ("DISABLE_PULLUP_H", "fall", "ENABLE_H=1", fall[1]),
    ])


def pad(rise, fall):
    return measured(GPIO_CELL, [
        ("PAD", "rise", "OE_N=0", rise[0]),
        ("PAD", "rise", "OE_N=1", rise[1]),
        ("PAD", "fall", "OE_N=0", fall[0]),
        ("PAD", "fall", "OE_N=1", fall[1]),
    ])


# reading the shipped files

def test_rise_and_fall_read_in_ff():
    shipped = shipped_pins(XRES, XRES_CELL)

    assert list(shipped.pins) == ["DISABLE_PULLUP_H"]
    pin = shipped.pins["DISABLE_PULLUP_H"]
    assert pin["direction"] == "input"
    assert pin["rise"] == pytest.approx(18.729, rel=1e-12)
    assert pin["fall"] == pytest.approx(17.917, rel=1e-12)
    assert pin["capacitance"] == pytest.approx(18.323, rel=1e-12)
    assert shipped.defaults == {"input": 0.0, "inout": 0.0}


def test_capacitance_only_read():
    pin = shipped_pins(GPIO, GPIO_CELL).pins["PAD"]
    assert pin["direction"] == "inout"
    assert pin["rise"] is None
    assert pin["fall"] is None
    assert pin["capacitance"] == pytest.approx(1117.215, rel=1e-12)


def test_unit_taken_from_the_file(tmp_path):
    path = edited(tmp_path, XRES, ('"pf");', '"ff");'))
    pin = shipped_pins(path, XRES_CELL).pins["DISABLE_PULLUP_H"]
    assert pin["rise"] == pytest.approx(0.018729, rel=1e-12)


def test_cell_not_in_file():
    with pytest.raises(ShippedError, match=f"cell {GPIO_CELL} is not in the file"):
        shipped_pins(XRES, GPIO_CELL)


@pytest.mark.parametrize("value", ["0.0187x9", "abc", '"0.018729"', ""])
def test_shipped_value_not_a_number(tmp_path, value):
    path = edited(tmp_path, XRES, ("rise_capacitance : 0.018729;", f"rise_capacitance : {value};"))
    with pytest.raises(ShippedError, match="pin DISABLE_PULLUP_H: attribute rise_capacitance .* is not a number"):
        shipped_pins(path, XRES_CELL)


def test_shipped_value_negative(tmp_path):
    path = edited(tmp_path, XRES, ("fall_capacitance : 0.017917;", "fall_capacitance : -0.017917;"))
    with pytest.raises(ShippedError, match="pin DISABLE_PULLUP_H: attribute fall_capacitance .* is not a capacitance"):
        shipped_pins(path, XRES_CELL)


def test_shipped_value_given_twice(tmp_path):
    line = "\t\t\tcapacitance : 0.018323;\n"
    path = edited(tmp_path, XRES, (line, line + "\t\t\tcapacitance : 0.019000;\n"))
    with pytest.raises(ShippedError, match="pin DISABLE_PULLUP_H: attribute capacitance is given 2 times"):
        shipped_pins(path, XRES_CELL)


def test_header_default_not_a_number(tmp_path):
    path = edited(tmp_path, GPIO, ("default_inout_pin_cap : 0.000000;", "default_inout_pin_cap : zero;"))
    with pytest.raises(ShippedError, match="attribute default_inout_pin_cap .* is not a number"):
        shipped_pins(path, GPIO_CELL)


# comparison rows

def test_error_by_hand():
    rows = compare_shipped(pullup(rise=(17.5, 20.0), fall=(18.5, 16.0)), shipped_pins(XRES, XRES_CELL), XRES_CELL, "tt")

    assert list(rows["figure"]) == ["rise_capacitance", "fall_capacitance"]
    rise = figure_row(rows, "DISABLE_PULLUP_H", "rise_capacitance")
    # (20.000 - 18.729) / 18.729 = 1.271 / 18.729 = 6.7863 %
    assert rise["written_ff"] == 20.0
    assert rise["shipped_ff"] == pytest.approx(18.729, rel=1e-12)
    assert rise["error_pct"] == pytest.approx(100 * 1.271 / 18.729)
    assert rise["error_pct"] == pytest.approx(6.7863, abs=1e-4)
    assert rise["source"] == "shipped"
    assert (rise["smallest_ff"], rise["smallest_state"]) == (17.5, "ENABLE_H=0")
    assert (rise["largest_ff"], rise["largest_state"]) == (20.0, "ENABLE_H=1")
    assert rise["average_ff"] == pytest.approx(18.75)

    # (18.500 - 17.917) / 17.917 = 0.583 / 17.917 = 3.2539 %
    fall = figure_row(rows, "DISABLE_PULLUP_H", "fall_capacitance")
    assert fall["written_ff"] == 18.5
    assert fall["error_pct"] == pytest.approx(3.2539, abs=1e-4)
    assert (fall["largest_ff"], fall["largest_state"]) == (18.5, "ENABLE_H=0")


def test_error_below_shipped_is_negative():
    rows = compare_shipped(pullup(rise=(9.0, 9.3645), fall=(9.0, 9.0)), shipped_pins(XRES, XRES_CELL), XRES_CELL, "tt")
    # (9.3645 - 18.729) / 18.729 = -50 %
    assert figure_row(rows, "DISABLE_PULLUP_H", "rise_capacitance")["error_pct"] == pytest.approx(-50.0)


def test_capacitance_only_pad():
    rows = compare_shipped(pad(rise=(1050.0, 1100.0), fall=(1080.0, 1150.0)), shipped_pins(GPIO, GPIO_CELL),
                           GPIO_CELL, "tt")

    assert list(rows["figure"]) == ["capacitance"]
    row = rows.iloc[0]
    # written is the mean of the written rise and fall, (1100 + 1150) / 2 = 1125 fF
    assert row["written_ff"] == 1125.0
    assert row["shipped_ff"] == pytest.approx(1117.215, rel=1e-12)
    assert row["source"] == "shipped"
    assert row["error_pct"] == pytest.approx(100 * (1125.0 - 1117.215) / 1117.215)
    assert row["average_ff"] == pytest.approx((1075.0 + 1115.0) / 2)


def test_default_stands_for_a_missing_capacitance(tmp_path):
    path = edited(tmp_path, GPIO, (PAD_CAPACITANCE, ""))
    shipped = shipped_pins(path, GPIO_CELL)
    assert shipped.pins["PAD"]["capacitance"] is None

    row = compare_shipped(pad(rise=(1050.0, 1100.0), fall=(1080.0, 1150.0)), shipped, GPIO_CELL, "tt").iloc[0]
    assert row["figure"] == "capacitance"
    assert row["source"] == "library default"
    assert row["shipped_ff"] == 0.0
    assert row["error_pct"] == math.inf
    assert row["optimistic_max"]
    assert not row["optimistic_min"]


def test_default_taken_by_direction(tmp_path):
    path = edited(tmp_path, GPIO, (PAD_CAPACITANCE, ""),
                  ("default_inout_pin_cap : 0.000000;", "default_inout_pin_cap : 1.000000;"),
                  ("default_input_pin_cap : 0.000000;", "default_input_pin_cap : 2.000000;"))
    row = compare_shipped(pad(rise=(1050.0, 1100.0), fall=(1080.0, 1150.0)), shipped_pins(path, GPIO_CELL),
                          GPIO_CELL, "tt").iloc[0]
    assert row["source"] == "library default"
    assert row["shipped_ff"] == pytest.approx(1000.0, rel=1e-12)
    assert row["error_pct"] == pytest.approx(12.5)


def test_default_missing_from_header(tmp_path):
    path = edited(tmp_path, GPIO, (PAD_CAPACITANCE, ""), ("\tdefault_inout_pin_cap : 0.000000;\n", ""))
    with pytest.raises(ShippedError, match="pin PAD has no capacitance, and the header has no default_inout_pin_cap"):
        compare_shipped(pad(rise=(1.0, 1.0), fall=(1.0, 1.0)), shipped_pins(path, GPIO_CELL), GPIO_CELL, "tt")


def test_output_without_capacitance(tmp_path):
    path = edited(tmp_path, XRES, ('direction : "input";', 'direction : "output";'),
                  ("\t\t\trise_capacitance : 0.018729;\n", ""), ("\t\t\tcapacitance : 0.018323;\n", ""),
                  ("\t\t\tfall_capacitance : 0.017917;\n", ""))
    with pytest.raises(ShippedError, match="pin DISABLE_PULLUP_H is an output pin with no capacitance"):
        compare_shipped(pullup(rise=(1.0, 1.0), fall=(1.0, 1.0)), shipped_pins(path, XRES_CELL), XRES_CELL, "tt")


@pytest.mark.parametrize("removed, kept", [("rise", "fall"), ("fall", "rise")])
def test_one_edge_shipped(tmp_path, removed, kept):
    value = {"rise": "0.018729", "fall": "0.017917"}[removed]
    path = edited(tmp_path, XRES, (f"\t\t\t{removed}_capacitance : {value};\n", ""))
    with pytest.raises(ShippedError, match=f"pin DISABLE_PULLUP_H has {kept}_capacitance but no {removed}_capacitance"):
        compare_shipped(pullup(rise=(1.0, 1.0), fall=(1.0, 1.0)), shipped_pins(path, XRES_CELL), XRES_CELL, "tt")


# optimistic sides, against the shipped rise of 18.729 fF

@pytest.mark.parametrize("low, high, for_max, for_min", [
    (19.0, 21.0, True, False),
    (18.0, 20.0, True, True),
    (15.0, 18.0, False, True),
], ids=["shipped below", "shipped inside", "shipped above"])
def test_optimistic_sides(low, high, for_max, for_min):
    rows = compare_shipped(pullup(rise=(low, high), fall=(17.0, 18.0)), shipped_pins(XRES, XRES_CELL), XRES_CELL, "tt")
    rise = figure_row(rows, "DISABLE_PULLUP_H", "rise_capacitance")
    assert (rise["optimistic_max"], rise["optimistic_min"]) == (for_max, for_min)


def test_optimistic_at_the_range_ends():
    shipped = shipped_pins(XRES, XRES_CELL)
    value = shipped.pins["DISABLE_PULLUP_H"]["rise"]

    at_largest = compare_shipped(pullup(rise=(15.0, value), fall=(17.0, 18.0)), shipped, XRES_CELL, "tt")
    rise = figure_row(at_largest, "DISABLE_PULLUP_H", "rise_capacitance")
    assert (rise["optimistic_max"], rise["optimistic_min"]) == (False, True)

    at_smallest = compare_shipped(pullup(rise=(value, 21.0), fall=(17.0, 18.0)), shipped, XRES_CELL, "tt")
    rise = figure_row(at_smallest, "DISABLE_PULLUP_H", "rise_capacitance")
    assert (rise["optimistic_max"], rise["optimistic_min"]) == (True, False)


@pytest.mark.parametrize("rise, fall, smallest_edge, largest_edge", [
    ((1000.0, 1150.0), (1050.0, 1200.0), "rise", "fall"),
    ((1050.0, 1200.0), (1000.0, 1150.0), "fall", "rise"),
    ((1000.0, 1200.0), (1000.0, 1200.0), "rise", "rise"),
], ids=["rise lower", "fall lower", "tie"])
def test_capacitance_range_over_both_edges(rise, fall, smallest_edge, largest_edge):
    rows = compare_shipped(pad(rise=rise, fall=fall), shipped_pins(GPIO, GPIO_CELL), GPIO_CELL, "tt")
    row = rows.iloc[0]
    assert (row["smallest_ff"], row["smallest_edge"]) == (1000.0, smallest_edge)
    assert (row["largest_ff"], row["largest_edge"]) == (1200.0, largest_edge)
    assert row["smallest_state"] == "OE_N=0"
    assert row["largest_state"] == "OE_N=1"
    assert row["written_ff"] == (rise[1] + fall[1]) / 2
    assert row["optimistic_max"]
    assert row["optimistic_min"]


# pins on one side only, and garbled measurements

def test_measured_pin_missing_from_shipped():
    selected = measured(XRES_CELL, [
        ("DISABLE_PULLUP_H", "rise", "ENABLE_H=0", 18.0), ("DISABLE_PULLUP_H", "fall", "ENABLE_H=0", 18.0),
        ("INP_SEL_H", "rise", "ENABLE_H=0", 25.0), ("INP_SEL_H", "fall", "ENABLE_H=0", 25.0),
    ])
    with pytest.raises(ShippedError, match="has no pin INP_SEL_H, which was measured at tt"):
        compare_shipped(selected, shipped_pins(XRES, XRES_CELL), XRES_CELL, "tt")


def with_inp_sel_h(tmp_path):
    """The xres4v2 fixture with DISABLE_PULLUP_H's pin group copied as INP_SEL_H."""
    text = XRES.read_text()
    start = text.index('\t\tpin ("DISABLE_PULLUP_H") {')
    end = text.index("\t}\n\t default_operating_conditions")
    copy = text[start:end].replace("DISABLE_PULLUP_H", "INP_SEL_H")
    path = tmp_path / XRES.name
    path.write_text(text[:end] + copy + text[end:])
    return path


def test_shipped_pin_not_measured(tmp_path):
    path = with_inp_sel_h(tmp_path)
    selected = pullup(rise=(17.5, 20.0), fall=(18.5, 16.0))
    with pytest.raises(ShippedError, match="input pin INP_SEL_H has no measured row at tt"):
        compare_shipped(selected, shipped_pins(path, XRES_CELL), XRES_CELL, "tt")


def test_shipped_pin_listed_as_unmeasured(tmp_path):
    path = with_inp_sel_h(tmp_path)
    selected = pullup(rise=(17.5, 20.0), fall=(18.5, 16.0))
    rows = compare_shipped(selected, shipped_pins(path, XRES_CELL), XRES_CELL, "tt",
                           unmeasured={"INP_SEL_H": "resistive"})
    assert sorted(set(rows["pin"])) == ["DISABLE_PULLUP_H"]


def test_measured_pin_listed_as_unmeasured():
    selected = pullup(rise=(17.5, 20.0), fall=(18.5, 16.0))
    with pytest.raises(ShippedError, match="DISABLE_PULLUP_H at tt is listed as not measured, but has measured rows"):
        compare_shipped(selected, shipped_pins(XRES, XRES_CELL), XRES_CELL, "tt",
                        unmeasured={"DISABLE_PULLUP_H": "resistive"})


def test_no_measured_rows():
    with pytest.raises(ShippedError, match=f"no measured rows for {XRES_CELL} at tt"):
        compare_shipped(pad((1.0, 1.0), (1.0, 1.0)), shipped_pins(XRES, XRES_CELL), XRES_CELL, "tt")


@pytest.mark.parametrize("edges, message", [
    (["rise"], "0 measured rows for the fall edge"),
    (["rise", "fall", "rising"], "measured rows for unknown edge rising"),
])
def test_measured_edges_garbled(edges, message):
    selected = measured(XRES_CELL, [("DISABLE_PULLUP_H", edge, "ENABLE_H=0", 18.0) for edge in edges])
    with pytest.raises(ShippedError, match=message):
        compare_shipped(selected, shipped_pins(XRES, XRES_CELL), XRES_CELL, "tt")


def test_measured_no_capacitance():
    # a pin read as no capacitance on both edges is written as 0 fF, 100% under the shipped value
    rows = compare_shipped(pullup(rise=(0.0, 0.0), fall=(0.0, 0.0)), shipped_pins(XRES, XRES_CELL), XRES_CELL, "tt")
    assert rows["written_ff"].tolist() == [0.0, 0.0]
    assert rows["error_pct"].tolist() == [-100.0, -100.0]
    assert not rows["optimistic_max"].any() and rows["optimistic_min"].all()


@pytest.mark.parametrize("value", [math.nan, -1.0, "x"])
def test_measured_value_garbled(value):
    selected = pullup(rise=(17.5, 20.0), fall=(18.5, 16.0))
    selected["largest"] = selected["largest"].astype(object)
    selected.loc[selected["edge"] == "fall", "largest"] = value
    with pytest.raises(ShippedError, match="DISABLE_PULLUP_H at tt, fall edge: measured largest .* is not a capacitance"):
        compare_shipped(selected, shipped_pins(XRES, XRES_CELL), XRES_CELL, "tt")


# kit gate

def gate_rows(errors, corner="tt"):
    return pd.DataFrame([
        {"cell": GPIO_CELL, "pin": f"P{index}", "corner": corner, "figure": "capacitance", "error_pct": error}
        for index, error in enumerate(errors)
    ])


def test_bounds():
    assert PLAIN_BOUND_PCT == 25.0
    assert EXTRACTED_BOUND_PCT == 10.0


@pytest.mark.parametrize("middle, passed", [(24.9921875, True), (25.0, True), (25.0078125, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_median_odd(middle, passed, sign):
    assert kit_median(gate_rows([3.0, sign * middle, -40.0]), PLAIN_BOUND_PCT) == (middle, passed)


# exact binary fractions, so the mean of the middle pair lands on the bound or a hair past it
@pytest.mark.parametrize("upper, median, passed", [(25.0625, 25.0, True), (25.078125, 25.0078125, False)])
@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_median_even(upper, median, passed, order):
    errors = [-30.0, 24.9375, upper, 2.0]
    if order == "reversed":
        errors = errors[::-1]
    assert kit_median(gate_rows(errors), PLAIN_BOUND_PCT) == (median, passed)


@pytest.mark.parametrize("middle, passed", [(10.0, True), (10.0078125, False)])
def test_median_extracted_bound(middle, passed):
    assert kit_median(gate_rows([1.0, middle, 30.0]), EXTRACTED_BOUND_PCT) == (middle, passed)


def test_median_with_a_library_default():
    assert kit_median(gate_rows([5.0, math.inf, 20.0]), PLAIN_BOUND_PCT) == (20.0, True)
    assert kit_median(gate_rows([5.0, math.inf]), PLAIN_BOUND_PCT) == (math.inf, False)


def test_median_of_compared_rows():
    rows = compare_shipped(pullup(rise=(17.5, 20.0), fall=(18.5, 16.0)), shipped_pins(XRES, XRES_CELL), XRES_CELL, "tt")
    median, passed = kit_median(rows, PLAIN_BOUND_PCT)
    assert median == pytest.approx((100 * 1.271 / 18.729 + 100 * 0.583 / 17.917) / 2)
    assert passed


def test_median_no_rows():
    with pytest.raises(ShippedError, match="no comparison rows"):
        kit_median(gate_rows([]), PLAIN_BOUND_PCT)


@pytest.mark.parametrize("value", [math.nan, "x", None])
def test_median_error_garbled(value):
    rows = gate_rows([1.0, 2.0, 3.0])
    rows["error_pct"] = rows["error_pct"].astype(object)
    rows.loc[1, "error_pct"] = value
    with pytest.raises(ShippedError, match=f"{GPIO_CELL} P1 capacitance at tt: error .* is not a number"):
        kit_median(rows, PLAIN_BOUND_PCT)


def test_median_one_corner_only():
    rows = pd.concat([gate_rows([1.0]), gate_rows([2.0], corner="ss")])
    with pytest.raises(ShippedError, match="more than one corner: ss, tt"):
        kit_median(rows, PLAIN_BOUND_PCT)


def test_median_column_missing():
    with pytest.raises(ShippedError, match="no column error_pct"):
        kit_median(gate_rows([1.0]).drop(columns="error_pct"), PLAIN_BOUND_PCT)
