import math

import pandas as pd

KEY = ["cell", "pin", "state", "edge", "corner", "bench"]
FIGURES = ["c_ff", "cpred_ff", "settled_ff"]


class AgreeError(Exception):
    pass


def gap_pct(first, second):
    """Difference of two capacitances as a percentage of their mean."""
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in (first, second)):
        raise AgreeError(f"{first!r} and {second!r} are not two positive capacitances")
    return abs(first - second) / ((first + second) / 2) * 100


def rows_of(frame, what):
    if not isinstance(frame, pd.DataFrame) or frame.empty:
        raise AgreeError(f"{what} has no result rows")
    missing = [column for column in KEY + FIGURES if column not in frame]
    if missing:
        raise AgreeError(f"{what} has no column {missing[0]}")
    twice = frame[frame.duplicated(KEY, keep=False)]
    if not twice.empty:
        row = twice.iloc[0]
        raise AgreeError(f"{what} gives {row['cell']} {row['pin']} [{row['state']}] {row['edge']} {row['bench']} twice")
    return frame.set_index(KEY)


def compare_runs(first, second, limit_pct, cells=None):
    """Rows of the second run against the same rows of the first: (key, figure, gap %) over the limit.

    Every row of the second run, of the given cells, must be in the first; a row or figure missing or
    not a number is an error, never a pass.
    """
    first = rows_of(first, "the first run")
    second = rows_of(second, "the second run")
    if cells is not None:
        second = second[second.index.get_level_values("cell").isin(cells)]
        if second.empty:
            raise AgreeError(f"the second run has no rows of {', '.join(cells)}")
    misses, compared = [], 0
    for key, row in second.iterrows():
        if key not in first.index:
            raise AgreeError(f"the first run has no row {' '.join(map(str, key))}")
        for figure in FIGURES:
            a, b = first.loc[key, figure], row[figure]

            # a run gives Cpred and the settled charge only where its bench has them, and then both runs must
            if figure != "c_ff" and pd.isna(a) and pd.isna(b):
                continue
            gap = gap_pct(float(a), float(b))
            compared += 1
            if gap > limit_pct:
                misses.append((key, figure, gap))
    return misses, compared
