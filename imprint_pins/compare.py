import numpy as np
import pandas as pd

SHARE = 0.05
FLOOR_FF = 5.0
PAIR = ["cell", "pin", "corner", "state", "edge"]
BENCHES = ("charge", "resistor")
NEEDED = {"charge": ["c_ff", "cpred_ff"], "resistor": ["c_ff", "settled_ff"]}
# each comparison: name, measured column, reference column
COMPARISONS = (("cr", "cr_ff", "cpred_ff"), ("settled", "settled_ff", "c_ff"))


class GateError(Exception):
    pass


def describe(row):
    return " ".join(f"{key}={row[key]}" for key in PAIR)


def allowed(reference):
    return np.maximum(SHARE * reference, FLOOR_FF)


def bench_rows(frame, bench):
    rows = frame[frame["bench"] == bench]
    twice = rows[rows.duplicated(PAIR, keep=False)]
    if not twice.empty:
        raise GateError(f"{bench} row present twice: {describe(twice.iloc[0])}")
    for column in NEEDED[bench]:
        bad = rows[~np.isfinite(pd.to_numeric(rows[column], errors="coerce").to_numpy(dtype=float))]
        if not bad.empty:
            raise GateError(f"{bench} row has {column} {bad.iloc[0][column]}, not a number: "
                            f"{describe(bad.iloc[0])}")
    return rows[PAIR + NEEDED[bench]].astype({column: float for column in NEEDED[bench]})


def bench_gate(frame):
    """One row per charge-bench edge with its resistor-bench partner, capacitances in fF.

    CR is held against Cpred and the resistor bench's settled C against the charge bench's C,
    each within 5% of the reference or 5 fF, whichever is larger.
    """
    missing = [column for column in PAIR + ["bench", "c_ff", "cpred_ff", "settled_ff"] if column not in frame]
    if missing:
        raise GateError(f"results table has no column {', '.join(missing)}")
    unknown = sorted(set(frame["bench"].astype(str)) - set(BENCHES))
    if unknown:
        raise GateError(f"results table holds rows of unknown bench {', '.join(unknown)}")

    charge = bench_rows(frame, "charge")
    if charge.empty:
        raise GateError("results table holds no charge-bench rows to gate")
    resistor = bench_rows(frame, "resistor").rename(columns={"c_ff": "cr_ff"})
    pairs = charge.merge(resistor, on=PAIR, how="outer", indicator=True)
    for side, bench, partner in (("left_only", "charge", "resistor"), ("right_only", "resistor", "charge")):
        alone = pairs[pairs["_merge"] == side]
        if not alone.empty:
            raise GateError(f"{bench} row has no {partner} partner: {describe(alone.iloc[0])}")
    for column in ("cpred_ff", "c_ff"):
        bad = pairs[pairs[column] <= 0]
        if not bad.empty:
            raise GateError(f"charge row has {column} {bad.iloc[0][column]:g}, not a capacitance: "
                            f"{describe(bad.iloc[0])}")

    gates = pairs[PAIR + ["cr_ff", "cpred_ff", "c_ff", "settled_ff"]].copy()
    within = np.ones(len(gates), dtype=bool)
    for name, measured, reference in COMPARISONS:
        error = gates[measured] - gates[reference]
        gates[f"{name}_error_pct"] = 100 * error / gates[reference]
        gates[f"{name}_allowed_ff"] = allowed(gates[reference])
        within &= (error.abs() <= gates[f"{name}_allowed_ff"]).to_numpy()
    gates["passed"] = within
    gates["cr_vs_c_pct"] = 100 * (gates["cr_ff"] - gates["c_ff"]) / gates["c_ff"]
    return gates.reset_index(drop=True)


def worst_by_cell(gates):
    """Per cell, the comparison with the least room to its allowance, and where it lies."""
    if gates.empty:
        raise GateError("no gate rows to rank")
    candidates = []
    for name, measured, reference in COMPARISONS:
        part = gates[PAIR].copy()
        part["comparison"] = name
        part["error_ff"] = gates[measured] - gates[reference]
        part["error_pct"] = gates[f"{name}_error_pct"]
        part["allowed_ff"] = gates[f"{name}_allowed_ff"]
        candidates.append(part)
    ranked = pd.concat(candidates, ignore_index=True)
    ranked["margin_ff"] = ranked["error_ff"].abs() - ranked["allowed_ff"]
    if not np.all(np.isfinite(ranked["margin_ff"].to_numpy(dtype=float))):
        bad = ranked[~np.isfinite(ranked["margin_ff"].to_numpy(dtype=float))].iloc[0]
        raise GateError(f"{bad['comparison']} error is not a number: {describe(bad)}")

    # ties go to the first in name order, so the pick does not hang on the table's row order
    ranked = ranked.sort_values(["cell", "margin_ff", "corner", "pin", "state", "edge", "comparison"],
                                ascending=[True, False, True, True, True, True, True], kind="mergesort")
    worst = ranked.groupby("cell", sort=True).head(1).copy()
    worst["passed"] = worst["margin_ff"] <= 0
    return worst.reset_index(drop=True)
