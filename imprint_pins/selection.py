import pandas as pd

from .results import check_planned

FIGURES = ("smallest", "average", "largest")


def select(frame, planned=None, value="c_ff"):
    """Smallest, average and largest over the states, per cell, pin, corner and edge, with each state.

    With planned rows given, a missing one stops the selection with its name.
    """
    if planned is not None:
        check_planned(frame, planned)
    rows = []
    for (cell, pin, corner, edge), group in frame.groupby(["cell", "pin", "corner", "edge"], sort=True):
        ordered = group.sort_values([value, "state"], kind="mergesort")
        low = ordered.iloc[0]
        high = ordered.iloc[-1]
        mean = float(group[value].mean())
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
