import pandas as pd
import pytest

from imprint_pins.compare import GPIOV2, OVTV2, VERDICT_COLUMNS, GateError, written_pads

XRES = "sky130_fd_io__top_xres4v2"

# process, temperature and whether the kit ships a Liberty there
CORNERS = {
    "tt": ("tt", 25.0, True),
    "ss_n40": ("ss", -40.0, True),
    "ss_n40_1v35": ("ss", -40.0, True),
    "ss_025": ("ss", 25.0, True),
    "ss_100": ("ss", 100.0, True),
    "ss_m55": ("ss", -55.0, False),
    "ff_n40": ("ff", -40.0, True),
    "ff_m55": ("ff", -55.0, False),
    "tt_m55": ("tt", -55.0, False),
}


def table(*entries):
    """Verdict rows from (pad, corner, passed)."""
    return pd.DataFrame([dict(zip(VERDICT_COLUMNS, (pad, corner, *CORNERS[corner], passed)))
                         for pad, corner, passed in entries])


def decided(*entries):
    result = written_pads(table(*entries))
    assert list(zip(result["pad"], result["corner"])) == [(pad, corner) for pad, corner, _ in entries]
    return {(pad, corner): (written, reason) for pad, corner, written, reason in result.itertuples(index=False)}


def both_orders(*entries):
    forward = decided(*entries)
    assert decided(*entries[::-1]) == forward
    return forward


@pytest.mark.parametrize("xres, gpio", [(True, True), (True, False), (False, True)])
def test_shipped_corner_follows_own_gates(xres, gpio):
    result = both_orders((XRES, "tt", xres), (GPIOV2, "tt", gpio))
    assert result[XRES, "tt"][0] == xres
    assert result[GPIOV2, "tt"][0] == gpio
    for pad, passed in ((XRES, xres), (GPIOV2, gpio)):
        assert result[pad, "tt"][1] == ("" if passed else f"{pad} missed its own gates at tt")


def test_ovtv2_written_where_gpiov2_is():
    result = both_orders((GPIOV2, "tt", True), (OVTV2, "tt", True))
    assert result[OVTV2, "tt"] == (True, "")


def test_ovtv2_kept_out_where_gpiov2_is_not():
    result = both_orders((GPIOV2, "tt", False), (OVTV2, "tt", True), (GPIOV2, "ss_n40", True), (OVTV2, "ss_n40", True))
    assert result[OVTV2, "tt"] == (False, f"{OVTV2} has no shipped Liberty, and {GPIOV2} is not written at tt")
    assert result[OVTV2, "ss_n40"] == (True, "")


def test_ovtv2_own_gates_still_hold():
    result = both_orders((GPIOV2, "tt", True), (OVTV2, "tt", False))
    assert result[OVTV2, "tt"] == (False, f"{OVTV2} missed its own gates at tt")


def test_ovtv2_without_gpiov2():
    result = both_orders((XRES, "tt", True), (OVTV2, "tt", True), (GPIOV2, "ss_n40", True))
    assert result[OVTV2, "tt"] == (False, f"{OVTV2} has no shipped Liberty, and {GPIOV2} has no verdict at tt")


@pytest.mark.parametrize("cold", [True, False])
def test_cold_corner_follows_the_coldest_shipped(cold):
    result = both_orders((XRES, "ss_100", not cold), (XRES, "ss_n40", cold), (XRES, "ss_m55", True))
    if cold:
        assert result[XRES, "ss_m55"] == (True, "")
    else:
        assert result[XRES, "ss_m55"] == (False, f"ss_m55 has no shipped value, and {XRES} is not written at "
                                                  "ss_n40, the coldest shipped ss corner at -40 C")


@pytest.mark.parametrize("order", ["coldest first", "coldest last"])
@pytest.mark.parametrize("coldest, warmer", [(True, False), (False, True)])
def test_coldest_of_two_decides(order, coldest, warmer):
    shipped = [(GPIOV2, "ss_n40", coldest), (GPIOV2, "ss_025", warmer)]
    if order == "coldest last":
        shipped.reverse()
    result = decided(*shipped, (GPIOV2, "ss_m55", True))
    assert result[GPIOV2, "ss_m55"][0] == coldest
    assert ("ss_n40, the coldest shipped ss corner at -40 C" in result[GPIOV2, "ss_m55"][1]) == (not coldest)


@pytest.mark.parametrize("kept", ["ss_n40", "ss_n40_1v35"])
def test_tied_coldest_all_decide(kept):
    entries = [(XRES, "ss_n40", kept != "ss_n40"), (XRES, "ss_n40_1v35", kept != "ss_n40_1v35"), (XRES, "ss_m55", True)]
    result = both_orders(*entries)
    assert result[XRES, "ss_m55"] == (False, f"ss_m55 has no shipped value, and {XRES} is not written at {kept}, "
                                             "the coldest shipped ss corner at -40 C")


def test_cold_corner_own_gates_still_hold():
    result = both_orders((XRES, "ss_n40", True), (XRES, "ss_m55", False))
    assert result[XRES, "ss_m55"] == (False, f"{XRES} missed its own gates at ss_m55")


def test_each_process_its_own_coldest():
    result = both_orders((XRES, "ss_n40", False), (XRES, "ff_n40", True), (XRES, "ss_m55", True), (XRES, "ff_m55", True))
    assert result[XRES, "ff_m55"] == (True, "")
    assert result[XRES, "ss_m55"][0] is False


def test_each_pad_its_own_coldest():
    result = both_orders((XRES, "ss_n40", False), (GPIOV2, "ss_n40", True), (XRES, "ss_m55", True),
                         (GPIOV2, "ss_m55", True))
    assert result[GPIOV2, "ss_m55"] == (True, "")
    assert result[XRES, "ss_m55"][0] is False


@pytest.mark.parametrize("gpio_cold, ovtv2_cold, written", [
    (True, True, True),
    (False, True, False),
    (True, False, False),
])
def test_ovtv2_at_a_cold_corner(gpio_cold, ovtv2_cold, written):
    result = both_orders((GPIOV2, "ss_n40", gpio_cold), (OVTV2, "ss_n40", ovtv2_cold), (GPIOV2, "ss_m55", True),
                         (OVTV2, "ss_m55", True))
    assert result[OVTV2, "ss_m55"][0] == written
    assert result[GPIOV2, "ss_m55"][0] == gpio_cold
    if not gpio_cold:
        assert result[OVTV2, "ss_m55"][1] == (f"{OVTV2} has no shipped Liberty, and {GPIOV2} is not written at "
                                              "ss_m55")


def test_cold_corner_without_shipped_process():
    with pytest.raises(GateError, match=f"{XRES} at tt_m55 has no shipped value, and {XRES} has no shipped tt corner"):
        written_pads(table((XRES, "ss_n40", True), (XRES, "tt_m55", True)))


def test_cold_corner_of_another_pad_does_not_count():
    with pytest.raises(GateError, match=f"{GPIOV2} at ss_m55 has no shipped value, and {GPIOV2} has no shipped ss"):
        written_pads(table((XRES, "ss_n40", True), (GPIOV2, "tt", True), (GPIOV2, "ss_m55", True)))


def test_unshipped_corner_not_below_the_coldest():
    rows = table((XRES, "ss_n40", True), (XRES, "ss_m55", True))
    rows.loc[1, "temperature"] = -40.0
    with pytest.raises(GateError, match="-40 C is not below the coldest shipped ss corner at -40 C"):
        written_pads(rows)


@pytest.mark.parametrize("column", VERDICT_COLUMNS)
def test_missing_column(column):
    with pytest.raises(GateError, match=f"verdict table has no column {column}"):
        written_pads(table((XRES, "tt", True)).drop(columns=column))


@pytest.mark.parametrize("column, value, message", [
    ("pad", "sky130_ef_io__gpiov2_pad", "pad sky130_ef_io__gpiov2_pad is none of"),
    ("pad", "nokit", "pad nokit is none of"),
    ("corner", "", "corner '' is not a name"),
    ("process", None, "process None is not a name"),
    ("temperature", "cold", "temperature 'cold' is not a number"),
    ("temperature", float("nan"), "temperature nan is not a number"),
    ("shipped", "yes", "shipped 'yes' is neither true nor false"),
    ("passed", float("nan"), "passed nan is neither true nor false"),
    ("passed", 1, "passed 1 is neither true nor false"),
])
def test_garbled_verdict(column, value, message):
    rows = table((GPIOV2, "tt", True), (XRES, "tt", True)).astype(object)
    rows.loc[1, column] = value
    with pytest.raises(GateError, match=message):
        written_pads(rows)


def test_verdict_twice():
    with pytest.raises(GateError, match=f"verdict of {XRES} at tt is given twice"):
        written_pads(table((XRES, "tt", True), (GPIOV2, "tt", True), (XRES, "tt", True)))


def test_corner_given_two_ways():
    rows = table((GPIOV2, "ss_n40", True), (XRES, "ss_n40", True))
    rows.loc[1, "temperature"] = -45.0
    with pytest.raises(GateError, match="corner ss_n40 is given as ss at -40 C, shipped True, and as ss at -45 C"):
        written_pads(rows)


def test_empty_table():
    with pytest.raises(GateError, match="verdict table holds no pad"):
        written_pads(pd.DataFrame(columns=VERDICT_COLUMNS))
