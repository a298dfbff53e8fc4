import pandas as pd

from .results import check_planned

FIGURES = ("smallest", "average", "largest")


def select(frame, planned=None, value="c_ff", weights=None):
    """Smallest, average and largest over the states, per cell, pin, corner and edge, with each state.

    With planned rows given, a missing one stops the selection with its name. weights maps a cell to the number
    of combinations that each of its (pin, state) stands for, and the average of such a cell weights each state
    by it; a cell not in weights counts each state once.
    """
    if planned is not None:
        check_planned(frame, planned)
    weights = weights or {}
    rows = []
    for (cell, pin, corner, edge), group in frame.groupby(["cell", "pin", "corner", "edge"], sort=True):
        ordered = group.sort_values([value, "state"], kind="mergesort")
        low = ordered.iloc[0]
        high = ordered.iloc[-1]
        counts = state_counts(weights[cell], cell, pin, group["state"]) if cell in weights else [1] * len(group)
        mean = float(sum(count * float(figure) for count, figure in zip(counts, group[value])) / sum(counts))
        distance = (group[value] - mean).abs()
        closest = group.assign(distance=distance).sort_values(["distance", "state"], kind="mergesort").iloc[0]
        rows.append({
            "cell": cell, "pin": pin, "corner": corner, "edge": edge,
            "smallest": float(low[value]), "smallest_state": low["state"],
            "average": mean, "average_state": closest["state"],
            "largest": float(high[value]), "largest_state": high["state"],
            "states": len(group),
        })
    return pd.DataFrame(rows)


def state_counts(counts, cell, pin, states):
    found = []
    for state in states:
        count = counts.get((pin, state))
        if count is None:
            raise SelectionError(f"{cell} {pin} [{state}]: no count of the combinations it stands for, so the "
                                 "average cannot weight it")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise SelectionError(f"{cell} {pin} [{state}] stands for {count!r} combinations, not a whole number "
                                 "of at least 1")
        found.append(count)
    return found


class SelectionError(Exception):
    pass


PARTS = {"c1": "c1_ff", "c2": "c2_ff", "c": "c_ff"}


def receiver_pairs(frame):
    """State of the largest C1 (max analysis) and of the smallest C1 (min analysis), with its own C2 and C."""
    columns = ["cell", "pin", "corner", "edge"]
    columns += [f"{analysis}_{name}" for analysis in ("max", "min") for name in ("state", *PARTS)]
    for column in ("bench", "state", *PARTS.values()):
        if column not in frame.columns:
            raise SelectionError(f"results have no {column} column")
    charge = frame[frame["bench"] == "charge"]
    rows = []
    for (cell, pin, corner, edge), group in charge.groupby(["cell", "pin", "corner", "edge"], sort=True):
        values = group[list(PARTS.values())].apply(pd.to_numeric, errors="coerce")
        if values.isna().any().any():
            empty = [column for column in PARTS.values() if values[column].isna().any()]
            raise SelectionError(f"{cell} {pin} at {corner}, {edge} edge: no value for {', '.join(empty)}")
        ordered = group.assign(**values).sort_values(["c1_ff", "state"], kind="mergesort")
        row = {"cell": cell, "pin": pin, "corner": corner, "edge": edge}
        for analysis, chosen in (("max", ordered.iloc[-1]), ("min", ordered.iloc[0])):
            row[f"{analysis}_state"] = chosen["state"]
            for name, column in PARTS.items():
                row[f"{analysis}_{name}"] = float(chosen[column])
        rows.append(row)
    return pd.DataFrame(rows, columns=columns)
