import math
from pathlib import Path
from typing import NamedTuple

import numpy as np
import pandas as pd
from liberty.parser import parse_liberty

from .corners import header_text, library_layout, read_cell_pins, read_header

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


def share_pct(error, reference):
    """Error as a percentage of its reference; against a reference of 0, 0 for no error and unbounded else."""
    return [100 * gap / base if base else (0.0 if gap == 0 else math.copysign(math.inf, gap))
            for gap, base in zip(error, reference)]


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
    # 0 is a pin with no charge past the integrator's resolution, and a negative figure is never one
    for column in ("cpred_ff", "c_ff"):
        bad = pairs[pairs[column] < 0]
        if not bad.empty:
            raise GateError(f"charge row has {column} {bad.iloc[0][column]:g}, not a capacitance: "
                            f"{describe(bad.iloc[0])}")

    gates = pairs[PAIR + ["cr_ff", "cpred_ff", "c_ff", "settled_ff"]].copy()
    within = np.ones(len(gates), dtype=bool)
    for name, measured, reference in COMPARISONS:
        error = gates[measured] - gates[reference]
        gates[f"{name}_error_pct"] = share_pct(error, gates[reference])
        gates[f"{name}_allowed_ff"] = allowed(gates[reference])
        within &= (error.abs() <= gates[f"{name}_allowed_ff"]).to_numpy()
    gates["passed"] = within
    gates["cr_vs_c_pct"] = share_pct(gates["cr_ff"] - gates["c_ff"], gates["c_ff"])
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


ATTRIBUTES = {"rise": "rise_capacitance", "fall": "fall_capacitance", "capacitance": "capacitance"}
DEFAULTS = {"input": "default_input_pin_cap", "inout": "default_inout_pin_cap"}
EDGES = ("rise", "fall")
FIGURE_EDGES = {"rise_capacitance": ("rise",), "fall_capacitance": ("fall",), "capacitance": EDGES}
PLAIN_BOUND_PCT = 25.0
EXTRACTED_BOUND_PCT = 10.0
SHIPPED_COLUMNS = [
    "cell", "pin", "corner", "figure", "written_ff", "shipped_ff", "source", "error_pct",
    "smallest_ff", "smallest_state", "smallest_edge", "average_ff", "largest_ff", "largest_state", "largest_edge",
    "optimistic_max", "optimistic_min",
]


class ShippedError(Exception):
    pass


class Shipped(NamedTuple):
    path: Path
    cell: str
    pins: dict
    defaults: dict


def shipped_number(values, where):
    """One plain, finite, non-negative number, or None when the attribute is absent."""
    if not values:
        return None
    if len(values) > 1:
        raise ShippedError(f"{where} is given {len(values)} times")
    value = values[0]
    # the parser hands back text for anything that does not read as a number, a bare semicolon included
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ShippedError(f"{where} ({value}) is not a number")
    if value < 0:
        raise ShippedError(f"{where} ({value:g}) is not a capacitance")
    return float(value)


def pin_groups(group):
    for child in group.groups:
        if child.group_name == "pin":
            for argument in child.args:
                yield str(argument).strip('"'), child
        elif child.group_name in ("bus", "bundle"):
            yield from pin_groups(child)


def shipped_pins(path, cell):
    """Shipped pin capacitance of one cell in fF, None where absent, with the header's default pin capacitance."""
    path = Path(path)
    header = read_header(path)
    directions = read_cell_pins(path, cell)
    if directions is None:
        raise ShippedError(f"{path}: cell {cell} is not in the file")
    femto = header.farad / 1e-15

    layout = library_layout(path)
    start, end = layout.cells[cell]
    pins = {}
    for name, group in pin_groups(parse_liberty(layout.text[start:end])):
        entry = {"direction": directions[name]["direction"]}
        for figure, attribute in ATTRIBUTES.items():
            value = shipped_number(group.get_attributes(attribute), f"{path}: cell {cell} pin {name}: attribute {attribute}")
            entry[figure] = None if value is None else value * femto
        pins[name] = entry

    library = parse_liberty(header_text(path))
    defaults = {}
    for direction, attribute in DEFAULTS.items():
        value = shipped_number(library.get_attributes(attribute), f"{path}: attribute {attribute}")
        defaults[direction] = None if value is None else value * femto
    return Shipped(path, cell, pins, defaults)


def measured_edges(measured, cell, pin, corner):
    """The selected rise and fall rows of one pin, each figure a number of at least 0 (no capacitance)."""
    rows = measured[measured["pin"] == pin]
    edges = {}
    for edge in EDGES:
        row = rows[rows["edge"] == edge]
        if len(row) != 1:
            raise ShippedError(f"{cell} {pin} at {corner}: {len(row)} measured rows for the {edge} edge, not one")
        edges[edge] = row.iloc[0]
    others = sorted(set(rows["edge"].astype(str)) - set(EDGES))
    if others:
        raise ShippedError(f"{cell} {pin} at {corner}: measured rows for unknown edge {', '.join(others)}")
    for edge, row in edges.items():
        for key in ("smallest", "average", "largest"):
            try:
                value = float(row[key])
            except (TypeError, ValueError):
                value = math.nan
            if not (math.isfinite(value) and value >= 0):
                raise ShippedError(f"{cell} {pin} at {corner}, {edge} edge: measured {key} {row[key]} is not a capacitance")
    return edges


def shipped_figures(shipped, pin, entry):
    """Each compared figure with its shipped value in fF and where that value comes from."""
    where = f"{shipped.path}: cell {shipped.cell} pin {pin}"
    if entry["rise"] is not None and entry["fall"] is not None:
        return [("rise_capacitance", entry["rise"], "shipped"), ("fall_capacitance", entry["fall"], "shipped")]
    for have, lack in (("rise", "fall"), ("fall", "rise")):
        if entry[have] is not None and entry[lack] is None:
            raise ShippedError(f"{where} has {have}_capacitance but no {lack}_capacitance")
    if entry["capacitance"] is not None:
        return [("capacitance", entry["capacitance"], "shipped")]

    direction = entry["direction"]
    if direction not in DEFAULTS:
        raise ShippedError(f"{where} is an {direction} pin with no capacitance and no default to stand for it")
    default = shipped.defaults[direction]
    if default is None:
        raise ShippedError(f"{where} has no capacitance, and the header has no {DEFAULTS[direction]}")
    return [("capacitance", default, "library default")]


def error_pct(written, shipped):
    # an error against a shipped 0 is taken as unbounded, because the fd_io headers default pin capacitance to 0
    if shipped == 0:
        return math.inf
    return 100 * (written - shipped) / shipped


def compare_shipped(selected, shipped, cell, corner, unmeasured=()):
    """One row per compared figure of each measured pin, written against shipped, with the measured range.

    A shipped value below the largest measured one is optimistic for max analysis, and one above the
    smallest is optimistic for min analysis. Pins named in unmeasured are listed elsewhere with their
    reason and have no row; any other shipped input or inout pin must have measured rows.
    """
    measured = selected[(selected["cell"] == cell) & (selected["corner"] == corner)]
    if measured.empty:
        raise ShippedError(f"no measured rows for {cell} at {corner}")
    measured_pins = sorted(set(measured["pin"]))
    where = f"{shipped.path}: cell {cell}"
    for pin in measured_pins:
        if pin not in shipped.pins:
            raise ShippedError(f"{where} has no pin {pin}, which was measured at {corner}")
    for pin in unmeasured:
        if pin in measured_pins:
            raise ShippedError(f"{cell} {pin} at {corner} is listed as not measured, but has measured rows")
    for pin, entry in shipped.pins.items():
        if entry["direction"] in DEFAULTS and pin not in measured_pins and pin not in unmeasured:
            raise ShippedError(f"{where} {entry['direction']} pin {pin} has no measured row at {corner}")

    rows = []
    for pin in measured_pins:
        edges = measured_edges(measured, cell, pin, corner)
        for figure, shipped_ff, source in shipped_figures(shipped, pin, shipped.pins[pin]):
            names = FIGURE_EDGES[figure]

            # min and max keep the first edge named on a tie
            low = min(names, key=lambda edge: float(edges[edge]["smallest"]))
            high = max(names, key=lambda edge: float(edges[edge]["largest"]))
            written = float(np.mean([float(edges[edge]["largest"]) for edge in names]))
            smallest = float(edges[low]["smallest"])
            largest = float(edges[high]["largest"])
            rows.append({
                "cell": cell, "pin": pin, "corner": corner, "figure": figure,
                "written_ff": written, "shipped_ff": shipped_ff, "source": source,
                "error_pct": error_pct(written, shipped_ff),
                "smallest_ff": smallest, "smallest_state": edges[low]["smallest_state"], "smallest_edge": low,
                "average_ff": float(np.mean([float(edges[edge]["average"]) for edge in names])),
                "largest_ff": largest, "largest_state": edges[high]["largest_state"], "largest_edge": high,
                "optimistic_max": bool(shipped_ff < largest),
                "optimistic_min": bool(shipped_ff > smallest),
            })
    return pd.DataFrame(rows, columns=SHIPPED_COLUMNS)


def kit_median(rows, bound):
    """Median absolute error over the compared figures of one pad at one corner, and whether it is at most bound, in percent."""
    if rows is None or len(rows) == 0:
        raise ShippedError("no comparison rows for the kit gate")
    missing = [column for column in ("cell", "pin", "corner", "figure", "error_pct") if column not in rows]
    if missing:
        raise ShippedError(f"comparison rows have no column {', '.join(missing)}")
    for column in ("cell", "corner"):
        names = sorted(set(rows[column].astype(str)))
        if len(names) > 1:
            raise ShippedError(f"kit gate rows hold more than one {column}: {', '.join(names)}")

    errors = pd.to_numeric(rows["error_pct"], errors="coerce").to_numpy(dtype=float)
    if np.isnan(errors).any():
        bad = rows[np.isnan(errors)].iloc[0]
        raise ShippedError(f"{bad['cell']} {bad['pin']} {bad['figure']} at {bad['corner']}: "
                           f"error {bad['error_pct']} is not a number")
    median = float(np.median(np.abs(errors)))
    return median, bool(median <= bound)


GPIOV2 = "sky130_fd_io__top_gpiov2"
OVTV2 = "sky130_fd_io__top_gpio_ovtv2"
PADS = (GPIOV2, OVTV2, "sky130_fd_io__top_xres4v2")
VERDICT_COLUMNS = ("pad", "corner", "process", "temperature", "shipped", "passed")


def verdict_table(verdicts):
    table = pd.DataFrame(verdicts)
    missing = [column for column in VERDICT_COLUMNS if column not in table]
    if missing:
        raise GateError(f"verdict table has no column {', '.join(missing)}")
    if table.empty:
        raise GateError("verdict table holds no pad")

    rows = []
    for row in table[list(VERDICT_COLUMNS)].itertuples(index=False):
        pad, corner, process, temperature, shipped, passed = row
        where = f"verdict of {pad} at {corner}"
        if pad not in PADS:
            raise GateError(f"{where}: pad {pad} is none of {', '.join(PADS)}")
        for name, value in (("corner", corner), ("process", process)):
            if not (isinstance(value, str) and value.strip()):
                raise GateError(f"{where}: {name} {value!r} is not a name")
        number = isinstance(temperature, (int, float, np.number)) and not isinstance(temperature, (bool, np.bool_))
        if not (number and math.isfinite(temperature)):
            raise GateError(f"{where}: temperature {temperature!r} is not a number")
        for name, value in (("shipped", shipped), ("passed", passed)):
            if not isinstance(value, (bool, np.bool_)):
                raise GateError(f"{where}: {name} {value!r} is neither true nor false")
        rows.append((pad, corner, process, float(temperature), bool(shipped), bool(passed)))

    corners = {}
    seen = set()
    for pad, corner, *conditions in rows:
        if (pad, corner) in seen:
            raise GateError(f"verdict of {pad} at {corner} is given twice")
        seen.add((pad, corner))
        first = corners.setdefault(corner, tuple(conditions[:3]))
        if first != tuple(conditions[:3]):
            raise GateError(f"corner {corner} is given as {first[0]} at {first[1]:g} C, shipped {first[2]}, and as "
                            f"{conditions[0]} at {conditions[1]:g} C, shipped {conditions[2]}")
    return rows


def written_pads(verdicts):
    """Which pad is written at which corner, and the reason for each pad and corner kept out.

    verdicts has one row per pad and corner: pad, corner, process, temperature, whether the kit ships a
    Liberty at that corner (for ovtv2, gpiov2's) and whether the pad passed its own gates there. A pad
    is written where it passed. ovtv2 has no shipped value to judge, so it is written only where gpiov2
    is written at the same corner, and a corner with no shipped value is written only where the pad is
    written at every coldest shipped corner of the same process. Returns pad, corner, written and reason
    in the order of the rows.
    """
    rows = verdict_table(verdicts)
    written = {}
    reasons = {}

    def decide(pad, corner, process, temperature, shipped, passed):
        if not passed:
            return f"{pad} missed its own gates at {corner}"
        if pad == OVTV2:
            if (GPIOV2, corner) not in written:
                return f"{OVTV2} has no shipped Liberty, and {GPIOV2} has no verdict at {corner}"
            if not written[GPIOV2, corner]:
                return f"{OVTV2} has no shipped Liberty, and {GPIOV2} is not written at {corner}"
        if shipped:
            return ""

        kit = [(other_temperature, other_corner) for other_pad, other_corner, other_process, other_temperature,
               other_shipped, _ in rows if other_pad == pad and other_process == process and other_shipped]
        if not kit:
            raise GateError(f"{pad} at {corner} has no shipped value, and {pad} has no shipped {process} corner "
                            f"to stand for it")
        coldest = min(kit)[0]
        if temperature >= coldest:
            raise GateError(f"{pad} at {corner} has no shipped value, but {temperature:g} C is not below the "
                            f"coldest shipped {process} corner at {coldest:g} C")
        # shipped corners tied at the coldest temperature must all be written
        missed = sorted(name for degrees, name in kit if degrees == coldest and not written[pad, name])
        if missed:
            return (f"{corner} has no shipped value, and {pad} is not written at {', '.join(missed)}, the coldest "
                    f"shipped {process} corner at {coldest:g} C")
        return ""

    # gpiov2 ahead of ovtv2, and shipped corners ahead of those they stand for
    for shipped in (True, False):
        for ovtv2 in (False, True):
            for row in rows:
                if row[4] == shipped and (row[0] == OVTV2) == ovtv2:
                    reason = decide(*row)
                    written[row[0], row[1]] = not reason
                    reasons[row[0], row[1]] = reason

    return pd.DataFrame([{"pad": pad, "corner": corner, "written": written[pad, corner],
                          "reason": reasons[pad, corner]} for pad, corner, *_ in rows],
                        columns=["pad", "corner", "written", "reason"])
