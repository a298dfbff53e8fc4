import math
import re

import pandas as pd

from .states import StateError, parse_held, short_state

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


FIGURE = re.compile(r"(?P<value>[0-9.eE+-]+) \((?P<state>.+), (?P<edge>rise|fall)\)")


class Figures(dict):
    """Figures by (pin, state, edge), with the held levels that each pin's states leave out, by pin."""

    def __init__(self):
        super().__init__()
        self.held = {}


def report_figures(text, where):
    """The smallest and largest figure of every pin table in a pad report, by (pin, state, edge), in fF.

    A pin table is the first table under a pin's heading; its rows are rise_capacitance, fall_capacitance
    or capacitance, each with its smallest and largest figure and the state and edge that set it. A line of
    held levels under the heading means the states are written short, against those levels.
    """
    figures, pin, header = Figures(), None, None
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("## "):
            pin, header = None, None
        elif line.startswith("### "):
            pin, header = line[4:].strip(), None
        elif pin and line.startswith("Held levels"):
            try:
                figures.held[pin] = parse_held(line.strip())
            except StateError as error:
                raise AgreeError(f"{where}:{number}: {error}") from None
        elif pin and line.startswith("| Figure |"):
            header = [cell.strip() for cell in line.strip("|").split("|")]
        elif pin and header and line.startswith("| ") and not line.startswith("|---"):
            cells = [cell.strip() for cell in line.strip().strip("|").split(" | ")]
            if cells[0] not in ("rise_capacitance", "fall_capacitance", "capacitance"):
                header = None
                continue
            if len(cells) != len(header):
                raise AgreeError(f"{where}:{number}: {len(cells)} cells where the table has {len(header)}")
            for column in ("Smallest (fF)", "Largest (fF)"):
                if column not in header:
                    raise AgreeError(f"{where}:{number}: the table of {pin} has no column {column}")
                found = FIGURE.fullmatch(cells[header.index(column)])
                if found is None:
                    raise AgreeError(f"{where}:{number}: {pin} {column} {cells[header.index(column)]!r} is not "
                                     "a figure with its state and edge")
                try:
                    value = float(found["value"])
                except ValueError:
                    raise AgreeError(f"{where}:{number}: {pin} {column} {found['value']!r} is not a number") from None
                key = (pin, found["state"], found["edge"])
                if figures.get(key, value) != value:
                    raise AgreeError(f"{where}:{number}: {pin} [{key[1]}] {key[2]} stands as {figures[key]:g} and "
                                     f"{value:g} fF")
                figures[key] = value
        elif pin and header and not line.strip():
            header = None
    if not figures:
        raise AgreeError(f"{where}: no pin table with smallest and largest figures")
    return figures


def compare_report(figures, frame, cell, limit_pct):
    """Charge rows of the cell against the committed report's figures of the same pins: (key, report, measured, gap %)
    over the limit, and the count compared.

    Every pin with charge rows must have a table in the report, and each smallest or largest figure of such a pin
    must have its row in the frame, so a state that moved or a pin left out is an error, never a pass.
    """
    if isinstance(limit_pct, bool) or not isinstance(limit_pct, (int, float)) or not math.isfinite(limit_pct) \
            or limit_pct < 0:
        raise AgreeError(f"limit {limit_pct!r} is not a percentage")
    rows = rows_of(frame, "the run")
    rows = rows[(rows.index.get_level_values("cell") == cell) & (rows.index.get_level_values("bench") == "charge")]
    if rows.empty:
        raise AgreeError(f"the run has no charge rows of {cell}")
    pins = sorted(set(rows.index.get_level_values("pin")))
    reported = {pin for pin, _, _ in figures}
    unknown = [pin for pin in pins if pin not in reported]
    if unknown:
        raise AgreeError(f"the report gives no figures of {cell} {unknown[0]}")
    misses, compared = [], 0
    held = getattr(figures, "held", {})
    for (pin, state, edge), value in sorted(figures.items()):
        if pin not in pins:
            continue
        # a short state stands for the run's states that read the same against the pin's held levels
        own = rows[(rows.index.get_level_values("pin") == pin) & (rows.index.get_level_values("edge") == edge)]
        names = list(own.index.get_level_values("state"))
        if pin in held:
            try:
                names = [short_state(name, held[pin]) for name in names]
            except StateError as error:
                raise AgreeError(f"the run's {cell} {pin}: {error}") from None
        matches = own[[name == state for name in names]]
        if len(matches) != 1:
            raise AgreeError(f"the run has {len(matches)} charge rows of {cell} {pin} [{state}] {edge}, not one")
        measured = float(matches.iloc[0]["c_ff"])
        if not (math.isfinite(value) and value > 0 and math.isfinite(measured)):
            raise AgreeError(f"{cell} {pin} [{state}] {edge}: {value!r} and {measured!r} are not two capacitances")
        gap = abs(measured - value) / value * 100
        compared += 1
        if gap > limit_pct:
            misses.append(((pin, state, edge), value, measured, gap))
    return misses, compared
