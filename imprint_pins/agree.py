import math

import pandas as pd

KEY = ["cell", "pin", "state", "edge", "corner", "bench"]
FIGURES = ["c_ff", "cpred_ff", "settled_ff"]


class AgreeError(Exception):
    pass


def gap_pct(first, second):
    """Difference of two capacitances as a percentage of their mean; two of 0 fF agree."""
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value >= 0 for value in (first, second)):
        raise AgreeError(f"{first!r} and {second!r} are not two capacitances of at least 0")
    if first == second == 0:
        return 0.0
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

    Both runs must hold the same rows of the given cells; a row or figure missing or not a number, or a
    limit that is not a percentage, is an error, never a pass.
    """
    if isinstance(limit_pct, bool) or not isinstance(limit_pct, (int, float)) or not math.isfinite(limit_pct) \
            or limit_pct < 0:
        raise AgreeError(f"limit {limit_pct!r} is not a percentage")
    first = rows_of(first, "the first run")
    second = rows_of(second, "the second run")
    if cells is not None:
        first = first[first.index.get_level_values("cell").isin(cells)]
        second = second[second.index.get_level_values("cell").isin(cells)]
        if second.empty:
            raise AgreeError(f"the second run has no rows of {', '.join(cells)}")
    lost = [key for key in first.index if key not in second.index]
    if lost:
        raise AgreeError(f"the second run has no row {' '.join(map(str, lost[0]))}")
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
