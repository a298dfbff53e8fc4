import numpy as np
import pandas as pd
import pytest

from imprint_pins.compare import GateError, bench_gate, worst_by_cell

CELL = "sky130_fd_sc_hd__ebufn_2"
OTHER = "sky130_fd_sc_hd__buf_8"


def pair(cell=CELL, pin="A", state="TE_B=0", edge="rise", c=100.0, cpred=100.0, cr=None, settled=None,
         corner="tt"):
    """A charge row and its resistor partner, in fF."""
    where = {"cell": cell, "pin": pin, "corner": corner, "state": state, "edge": edge}
    charge = dict(where, bench="charge", c_ff=c, cpred_ff=cpred, settled_ff=np.nan)
    resistor = dict(where, bench="resistor", c_ff=cpred if cr is None else cr, cpred_ff=np.nan,
                    settled_ff=c if settled is None else settled)
    return [charge, resistor]


def table(*pairs):
    return pd.DataFrame([row for rows in pairs for row in rows])


# 5% of 200 fF is 10 fF, above the floor, and 5% of 20 fF is 1 fF, under the 5 fF floor
LIMITS = [(200.0, 10.0), (20.0, 5.0)]


@pytest.mark.parametrize("comparison", ["cr", "settled"])
@pytest.mark.parametrize("reference, allowed", LIMITS)
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("gap, passed", [(-0.1, True), (0.1, False)])
def test_gate_limit(comparison, reference, allowed, sign, gap, passed):
    measured = reference + sign * (allowed + gap)
    if comparison == "cr":
        rows = pair(c=reference, cpred=reference, cr=measured)
    else:
        rows = pair(c=reference, cpred=reference, settled=measured)
    gate = bench_gate(table(rows)).iloc[0]

    assert gate[f"{comparison}_allowed_ff"] == pytest.approx(allowed)
    assert gate[f"{comparison}_error_pct"] == pytest.approx(100 * sign * (allowed + gap) / reference)
    other = "settled" if comparison == "cr" else "cr"
    assert gate[f"{other}_error_pct"] == 0.0
    assert bool(gate["passed"]) is passed


def test_junction_against_charge_bench():
    # a junction pin, where CR sits 13.6% above Q/V and Cpred with it
    gate = bench_gate(table(pair(c=1000.0, cpred=1136.4, cr=1140.0, settled=1003.0))).iloc[0]

    assert bool(gate["passed"])
    assert gate["cr_error_pct"] == pytest.approx(100 * 3.6 / 1136.4)
    assert gate["settled_error_pct"] == pytest.approx(0.3)
    assert gate["cr_vs_c_pct"] == pytest.approx(14.0)


def test_every_edge_paired():
    frame = table(pair(edge="rise", cr=101.0), pair(edge="fall", cr=99.0), pair(corner="ss", cr=102.0))
    gates = bench_gate(frame.iloc[::-1])
    keyed = gates.set_index(["corner", "edge"])

    assert len(gates) == 3
    assert keyed.loc[("tt", "rise"), "cr_ff"] == 101.0
    assert keyed.loc[("tt", "fall"), "cr_ff"] == 99.0
    assert keyed.loc[("ss", "rise"), "cr_ff"] == 102.0


@pytest.mark.parametrize("lone", ["charge", "resistor"])
def test_missing_partner(lone):
    frame = table(pair(), pair(pin="TE_B", state="A=1", edge="fall"))
    frame = frame.drop(frame.index[(frame["pin"] == "TE_B") & (frame["bench"] != lone)])
    partner = "resistor" if lone == "charge" else "charge"
    message = f"{lone} row has no {partner} partner: cell={CELL} pin=TE_B corner=tt state=A=1 edge=fall"
    with pytest.raises(GateError, match=message):
        bench_gate(frame)


@pytest.mark.parametrize("bench, column", [("charge", "c_ff"), ("charge", "cpred_ff"),
                                           ("resistor", "c_ff"), ("resistor", "settled_ff")])
def test_not_a_number(bench, column):
    frame = table(pair(), pair(edge="fall"))
    frame.loc[(frame["bench"] == bench) & (frame["edge"] == "fall"), column] = np.nan
    with pytest.raises(GateError, match=f"{bench} row has {column} nan, not a number: .* edge=fall"):
        bench_gate(frame)


def test_garbled_value():
    frame = table(pair())
    frame["settled_ff"] = frame["settled_ff"].astype(object)
    frame.loc[frame["bench"] == "resistor", "settled_ff"] = "1.2e-13 F"
    with pytest.raises(GateError, match="resistor row has settled_ff 1.2e-13 F, not a number"):
        bench_gate(frame)


def test_row_twice():
    frame = table(pair(), pair(cr=110.0))
    with pytest.raises(GateError, match="charge row present twice"):
        bench_gate(frame)


@pytest.mark.parametrize("column", ["c", "cpred"])
def test_reference_negative(column):
    with pytest.raises(GateError, match=f"{column}_ff -0.5, not a capacitance"):
        bench_gate(table(pair(**{column: -0.5})))


def test_no_capacitance_in_both_benches():
    gate = bench_gate(table(pair(c=0.0, cpred=0.0, cr=0.0, settled=0.0))).iloc[0]
    assert bool(gate["passed"])
    assert gate["cr_error_pct"] == gate["settled_error_pct"] == gate["cr_vs_c_pct"] == 0.0


@pytest.mark.parametrize("cr, passed", [(4.9, True), (5.1, False)])
def test_no_capacitance_against_the_floor(cr, passed):
    # a pin read as 0 fF by the charge bench still allows the gate's 5 fF floor, and no more
    gate = bench_gate(table(pair(c=0.0, cpred=0.0, cr=cr, settled=0.0))).iloc[0]
    assert bool(gate["passed"]) is passed
    assert gate["cr_error_pct"] == gate["cr_vs_c_pct"] == np.inf


def test_unknown_bench():
    frame = table(pair())
    frame.loc[1, "bench"] = "ramp"
    with pytest.raises(GateError, match="unknown bench ramp"):
        bench_gate(frame)


def test_missing_column():
    with pytest.raises(GateError, match="no column cpred_ff"):
        bench_gate(table(pair()).drop(columns="cpred_ff"))


def test_no_rows():
    with pytest.raises(GateError, match="no charge-bench rows"):
        bench_gate(table(pair()).iloc[0:0])


def ranked_frame():
    return table(
        # on ebufn_2, A's CR misses Cpred by 22.5% of a 20 fF reference, 0.5 fF inside the floor,
        # and TE_B's settled C misses C by 4.9% of 200 fF, 0.2 fF inside 10 fF, so TE_B is the worse
        pair(pin="A", state="TE_B=0", c=20.0, cpred=20.0, cr=24.5),
        pair(pin="TE_B", state="A=1", edge="fall", c=200.0, cpred=200.0, settled=190.2),
        pair(pin="Z", state="A=1,TE_B=1", c=50.0, cpred=50.0, cr=51.0, settled=49.5),
        # on buf_8 the fall's CR is 3 fF past the floor and the rise's 1 fF
        pair(cell=OTHER, pin="A", state="", edge="rise", c=10.0, cpred=10.0, cr=16.0),
        pair(cell=OTHER, pin="A", state="", edge="fall", c=10.0, cpred=10.0, cr=2.0),
    )


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_worst_by_cell(order):
    gates = bench_gate(ranked_frame())
    if order == "reversed":
        gates = gates.iloc[::-1].reset_index(drop=True)
    worst = worst_by_cell(gates).set_index("cell")

    assert list(worst.index) == [OTHER, CELL]
    ebufn = worst.loc[CELL]
    assert (ebufn["pin"], ebufn["state"], ebufn["edge"], ebufn["comparison"]) == ("TE_B", "A=1", "fall", "settled")
    assert ebufn["error_pct"] == pytest.approx(-4.9)
    assert ebufn["margin_ff"] == pytest.approx(-0.2)
    assert bool(ebufn["passed"])

    buf = worst.loc[OTHER]
    assert (buf["pin"], buf["edge"], buf["comparison"]) == ("A", "fall", "cr")
    assert buf["error_pct"] == pytest.approx(-80.0)
    assert buf["margin_ff"] == pytest.approx(3.0)
    assert not bool(buf["passed"])


@pytest.mark.parametrize("worse, cr, settled", [("cr", 25.6, 14.6), ("settled", 25.4, 14.4)])
def test_worst_between_comparisons(worse, cr, settled):
    # one edge past the 5 fF floor by 0.6 fF on one comparison and 0.4 fF on the other
    gates = bench_gate(table(pair(c=20.0, cpred=20.0, cr=cr, settled=settled)))
    worst = worst_by_cell(gates).iloc[0]

    assert worst["comparison"] == worse
    assert worst["margin_ff"] == pytest.approx(0.6)


def test_worst_of_nothing():
    with pytest.raises(GateError, match="no gate rows"):
        worst_by_cell(bench_gate(table(pair())).iloc[0:0])


def test_worst_not_a_number():
    gates = bench_gate(table(pair(), pair(edge="fall")))
    fall = gates["edge"] == "fall"
    gates.loc[fall, "settled_ff"] = np.nan
    gates.loc[fall, "settled_error_pct"] = np.nan
    with pytest.raises(GateError, match="settled error is not a number: .* edge=fall"):
        worst_by_cell(gates)
