import math
from pathlib import Path

from liberty.parser import parse_liberty

FARADS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9, "uf": 1e-6}
EDGES = ("rise", "fall")
LIMIT = 0.01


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
    if c <= 0:
        raise ReadBackError(f"{where}: state {state} has C {c:.4g} fF, which is not positive")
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
                first = share[edge] if edge == "rise" else 1 - share[edge]
                written = (first * parts["1", edge] + (1 - first) * parts["2", edge]) * femtofarads
                state, c = largest_c1_state(table, cell, pin, edge, corner)
                gap = abs(written - c) / c
                if gap > LIMIT:
                    raise ReadBackError(
                        f"{cell} {pin} {edge}: receiver_capacitance1 and 2 weigh to {written:.3f} fF, but the state "
                        f"{state} with the largest C1 has C {c:.3f} fF ({gap:.2%} apart, limit {LIMIT:.0%})"
                    )
                checked.append((cell, pin, edge, written, c))
    if not checked:
        raise ReadBackError(f"{path}: no pin has a receiver_capacitance group")
    return checked
