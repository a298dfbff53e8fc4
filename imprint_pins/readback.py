import math
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

FARADS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9, "uf": 1e-6}
EDGES = ("rise", "fall")
LIMIT = 0.01
COLUMNS = ("cell", "pin", "corner", "state", "edge", "bench", "c_ff", "c1_ff", "c2_ff")
SCALARS = ("capacitance", "rise_capacitance", "fall_capacitance")
RANGES = ("rise_capacitance_range", "fall_capacitance_range")
ENDS = ("smallest", "largest")
FIGURES = (
    "capacitance", "rise_capacitance", "fall_capacitance",
    "rise_capacitance_range smallest", "rise_capacitance_range largest",
    "fall_capacitance_range smallest", "fall_capacitance_range largest",
    "receiver_capacitance1_rise", "receiver_capacitance1_fall",
    "receiver_capacitance2_rise", "receiver_capacitance2_fall",
)


class ReadBackError(Exception):
    pass


def text_of(value):
    return str(value).strip().strip('"').strip()


def number(value, what):
    try:
        result = float(text_of(value))
    except (TypeError, ValueError):
        raise ReadBackError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(result):
        raise ReadBackError(f"{what} is not a number: {value!r}")
    return result


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise ReadBackError(f"{path}: no such Liberty file")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise ReadBackError(f"{path}: does not parse: {error}") from None


def femtofarads_per_unit(library, path):
    unit = library["capacitive_load_unit"]
    if unit is None:
        raise ReadBackError(f"{path}: attribute capacitive_load_unit is missing")
    if not (isinstance(unit, list) and len(unit) == 2):
        raise ReadBackError(f"{path}: attribute capacitive_load_unit is garbled: {unit!r}")
    scale = number(unit[0], f"{path}: capacitive_load_unit scale")
    name = text_of(unit[1]).lower()
    if name not in FARADS:
        raise ReadBackError(f"{path}: capacitive_load_unit {text_of(unit[1])!r} is not a unit of capacitance")
    return scale * FARADS[name] / 1e-15


def thresholds(library, path):
    shares = {}
    for edge in EDGES:
        name = f"input_threshold_pct_{edge}"
        if library[name] is None:
            raise ReadBackError(f"{path}: attribute {name} is missing")
        shares[edge] = number(library[name], f"{path}: {name}") / 100.0
    return shares


def written_parts(receiver, where):
    parts = {}
    for part in ("1", "2"):
        for edge in EDGES:
            name = f"receiver_capacitance{part}_{edge}"
            groups = receiver.get_groups(name)
            if len(groups) != 1:
                raise ReadBackError(f"{where}: receiver_capacitance has {len(groups)} {name} groups, not one")
            values = groups[0]["values"]
            if not values or len(values) != 1:
                raise ReadBackError(f"{where}: {name} has no single value: {values!r}")
            parts[part, edge] = number(values[0], f"{where}: {name}")
    return parts


def relative_gap(written, expected):
    """Gap of a written figure from its reference as a share of it; a reference of 0 allows only 0."""
    if expected == 0:
        return 0.0 if written == 0 else math.inf
    return abs(written - expected) / expected


def weigh(parts, share, edge):
    first = share[edge] if edge == "rise" else 1 - share[edge]
    return first * parts["1", edge] + (1 - first) * parts["2", edge]


def largest_c1_state(table, cell, pin, edge, corner):
    rows = table[(table["bench"] == "charge") & (table["corner"] == corner) & (table["cell"] == cell)
                 & (table["pin"] == pin) & (table["edge"] == edge)]
    where = f"{cell} {pin} {edge} at {corner}"
    if rows.empty:
        raise ReadBackError(f"{where}: the file has a receiver_capacitance group, but the table has no charge rows")
    states = []
    for row in rows.itertuples(index=False):
        c1 = number(row.c1_ff, f"{where}, state {row.state}: c1_ff")
        c = number(row.c_ff, f"{where}, state {row.state}: c_ff")
        states.append((c1, str(row.state), c))

    # ties in C1 go to the last state name, as in the writer's selection
    c1, state, c = max(states)
    if c < 0:
        raise ReadBackError(f"{where}: state {state} has C {c:.4g} fF, which is negative")
    return state, c


def check_receiver_sums(path, table, corner):
    """Weighted sum of each written receiver_capacitance pair against the C of the largest-C1 state."""
    for column in ("cell", "pin", "corner", "state", "edge", "bench", "c_ff", "c1_ff"):
        if column not in table.columns:
            raise ReadBackError(f"results have no {column} column")
    library = read_library(path)
    femtofarads = femtofarads_per_unit(library, path)
    share = thresholds(library, path)

    checked = []
    for cell_group in library.get_groups("cell"):
        cell = text_of(cell_group.args[0])
        for pin_group in cell_group.get_groups("pin"):
            pin = text_of(pin_group.args[0])
            receivers = pin_group.get_groups("receiver_capacitance")
            if not receivers:
                continue
            if len(receivers) > 1:
                raise ReadBackError(f"{path}: {cell} {pin} has {len(receivers)} receiver_capacitance groups")
            parts = written_parts(receivers[0], f"{path}: {cell} {pin}")
            for edge in EDGES:
                written = weigh(parts, share, edge) * femtofarads
                state, c = largest_c1_state(table, cell, pin, edge, corner)
                gap = relative_gap(written, c)
                if gap > LIMIT:
                    raise ReadBackError(
                        f"{cell} {pin} {edge}: receiver_capacitance1 and 2 weigh to {written:.3f} fF, but the state "
                        f"{state} with the largest C1 has C {c:.3f} fF ({gap:.2%} apart, limit {LIMIT:.0%})"
                    )
                checked.append((cell, pin, edge, written, c))
    if not checked:
        raise ReadBackError(f"{path}: no pin has a receiver_capacitance group")
    return checked


@dataclass
class Reference:
    figures: dict
    largest_c1: dict


def references(table, corner):
    """Figures of each cell and pin at corner, in fF, from the charge rows of the results."""
    for column in COLUMNS:
        if column not in table.columns:
            raise ReadBackError(f"results have no {column} column")
    rows = table[(table["bench"] == "charge") & (table["corner"] == corner)]
    if rows.empty:
        raise ReadBackError(f"results have no charge rows at {corner}")

    measured = {}
    for row in rows.itertuples(index=False):
        cell, pin, state, edge = (str(value) for value in (row.cell, row.pin, row.state, row.edge))
        where = f"{cell} {pin} {edge} at {corner}, state {state}"
        if edge not in EDGES:
            raise ReadBackError(f"{where}: edge is neither rise nor fall")
        values = []
        for column in ("c_ff", "c1_ff", "c2_ff"):
            value = number(getattr(row, column), f"{where}: {column}")
            if value < 0:
                raise ReadBackError(f"{where}: {column} is {value:.4g} fF, which is negative")
            values.append(value)
        measured.setdefault((cell, pin), {}).setdefault(edge, []).append((state, *values))

    # plain max and min rather than imprint_pins.selection, so that a fault there can't move the reference
    found = {}
    for (cell, pin), edges in measured.items():
        figures, largest_c1 = {}, {}
        for edge in EDGES:
            if edge not in edges:
                raise ReadBackError(f"{cell} {pin} at {corner}: results have no {edge} rows")
            c = [value for state, value, c1, c2 in edges[edge]]
            figures[f"{edge}_capacitance"] = max(c)
            figures[f"{edge}_capacitance_range smallest"] = min(c)
            figures[f"{edge}_capacitance_range largest"] = max(c)

            # ties in C1 go to the last state name, as in the writer's selection
            c1, state, value, c2 = max((c1, state, value, c2) for state, value, c1, c2 in edges[edge])
            figures[f"receiver_capacitance1_{edge}"] = c1
            figures[f"receiver_capacitance2_{edge}"] = c2
            largest_c1[edge] = state, value
        figures["capacitance"] = (figures["rise_capacitance"] + figures["fall_capacitance"]) / 2
        found[cell, pin] = Reference({name: figures[name] for name in FIGURES}, largest_c1)
    return found


def name_of(group, where):
    if not group.args:
        raise ReadBackError(f"{where}: a {group.group_name} group has no name")
    return text_of(group.args[0])


def has_figures(pin_group):
    if pin_group.get_groups("receiver_capacitance"):
        return True
    return any(pin_group.get_attributes(name) for name in SCALARS + RANGES)


def written_figures(pin_group, where):
    """Capacitance figures of one pin group in the file's unit, and the faults of those that can't be read."""
    figures, faults = {}, []
    for name in SCALARS + RANGES:
        values = pin_group.get_attributes(name)
        if not values:
            faults.append(f"{where} has no {name} in the file")
            continue
        if len(values) > 1:
            faults.append(f"{where} has {len(values)} {name} attributes in the file")
            continue
        value = values[0]
        try:
            if name in RANGES:
                if not (isinstance(value, list) and len(value) == 2):
                    raise ReadBackError(f"{where} {name} is not a pair of numbers: {value!r}")
                for end, item in zip(ENDS, value):
                    figures[f"{name} {end}"] = number(item, f"{where} {name} {end}")
            else:
                figures[name] = number(value, f"{where} {name}")
        except ReadBackError as error:
            faults.append(str(error))

    receivers = pin_group.get_groups("receiver_capacitance")
    if len(receivers) != 1:
        faults.append(f"{where} has {len(receivers)} receiver_capacitance groups in the file, not one")
        return figures, faults
    try:
        parts = written_parts(receivers[0], where)
    except ReadBackError as error:
        faults.append(str(error))
        return figures, faults
    for (part, edge), value in parts.items():
        figures[f"receiver_capacitance{part}_{edge}"] = value
    return figures, faults


def apart(written, expected):
    if expected == 0:
        return "against no capacitance"
    ratio = written / expected
    if ratio >= 2 or ratio <= 0.5:
        return f"a factor {ratio:.4g}"
    return f"{abs(ratio - 1):.2%} apart"


def check_library(path, table, corner, withheld=()):
    """Every capacitance figure of a written library against the charge rows of the results at corner.

    Returns the figures compared as (cell, pin, figure, fF in the file, fF in the results). All faults of
    the file are raised together, the count on the first line.
    """
    expected = references(table, corner)
    library = read_library(path)
    femtofarads = femtofarads_per_unit(library, path)
    share = thresholds(library, path)
    withheld = set(withheld)

    faults, checked = [], []
    cell_groups = library.get_groups("cell")
    cells = [name_of(group, path) for group in cell_groups]
    faults += [f"{cell} has {count} cell groups in the file" for cell, count in Counter(cells).items() if count > 1]
    pins_in_file = set()
    for cell, cell_group in zip(cells, cell_groups):
        if cell in withheld:
            faults.append(f"{cell} is withheld from the library, but the file has it")
            continue
        pin_groups = cell_group.get_groups("pin")
        pins = [name_of(group, f"{path}: {cell}") for group in pin_groups]
        faults += [f"{cell} {pin} has {count} pin groups in the file" for pin, count in Counter(pins).items()
                   if count > 1]
        for pin, pin_group in zip(pins, pin_groups):
            where = f"{cell} {pin}"
            pins_in_file.add((cell, pin))
            reference = expected.get((cell, pin))
            if reference is None:
                if has_figures(pin_group):
                    faults.append(f"{where} has capacitance figures in the file, but the results have no charge "
                                  f"rows for it at {corner}")
                continue
            if not has_figures(pin_group):
                faults.append(f"{where} is in the results at {corner}, but has no capacitance figures in the file")
                continue

            figures, unread = written_figures(pin_group, where)
            faults += unread
            for name, value in reference.figures.items():
                if name not in figures:
                    continue
                written = figures[name] * femtofarads
                checked.append((cell, pin, name, written, value))
                if relative_gap(written, value) > LIMIT:
                    faults.append(f"{where} {name} is {written:.4g} fF in the file, {value:.4g} fF in the results "
                                  f"({apart(written, value)}, limit {LIMIT:.0%})")

            names = {(part, edge): f"receiver_capacitance{part}_{edge}" for part in ("1", "2") for edge in EDGES}
            if not all(name in figures for name in names.values()):
                continue
            parts = {key: figures[name] for key, name in names.items()}
            for edge in EDGES:
                written = weigh(parts, share, edge) * femtofarads
                state, c = reference.largest_c1[edge]
                checked.append((cell, pin, f"receiver_capacitance_{edge} weighed", written, c))
                gap = relative_gap(written, c)
                if gap > LIMIT:
                    faults.append(
                        f"{where} {edge}: receiver_capacitance1 and 2 weigh to {written:.3f} fF, but the state "
                        f"{state} with the largest C1 has C {c:.3f} fF ({gap:.2%} apart, limit {LIMIT:.0%})"
                    )

    for cell in sorted({cell for cell, pin in expected} - set(cells) - withheld):
        faults.append(f"{cell} is in the results at {corner}, but not in the file")
    for cell, pin in sorted(expected):
        if cell in cells and cell not in withheld and (cell, pin) not in pins_in_file:
            faults.append(f"{cell} {pin} is in the results at {corner}, but not in the file")

    if faults:
        count = f"{len(faults)} fault" if len(faults) == 1 else f"{len(faults)} faults"
        raise ReadBackError("\n".join([f"read-back: {count} in {path} at {corner}"]
                                       + [f"read-back: {fault}" for fault in faults]))
    if not checked:
        raise ReadBackError(f"{path}: no figure to check at {corner}")
    return checked
