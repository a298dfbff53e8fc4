import itertools
import re
import tomllib
from dataclasses import dataclass, field
from importlib import resources



class StateError(Exception):
    pass


@dataclass
class CellView:
    name: str
    inputs: list
    outputs: dict
    three_state: dict = field(default_factory=dict)
    related: dict = field(default_factory=dict)

    @property
    def pins(self):
        return list(self.inputs) + list(self.outputs)

    def supplies(self, pin):
        """Related power and ground pin of a signal pin."""
        if pin not in self.related:
            raise StateError(f"{self.name} {pin}: no related_power_pin and related_ground_pin in the cell view")
        return self.related[pin]

    @property
    def measured(self):
        """Inputs, and outputs that can be turned off; a driven output has no input capacitance."""
        return list(self.inputs) + [pin for pin in self.outputs if pin in self.three_state]


def catalogue():
    text = resources.files("imprint_pins").joinpath("cells.toml").read_text()
    return tomllib.loads(text)


def cell_view(name, entry=None):
    entry = entry if entry is not None else catalogue().get(name)
    if entry is None:
        raise StateError(f"cell {name} is not in the cell catalogue")
    inputs, outputs = list(entry["inputs"]), dict(entry["outputs"])
    related = {}
    for pin in inputs + list(outputs):
        pair = entry.get("related", {}).get(pin, [entry.get("related_power_pin"), entry.get("related_ground_pin")])
        if pair == [None, None]:
            continue
        if not isinstance(pair, list) or len(pair) != 2 or not all(isinstance(item, str) and item for item in pair):
            raise StateError(f"{name} {pin}: related pins {pair!r} are not a power and a ground pin")
        related[pin] = tuple(pair)
    return CellView(name, inputs, outputs, dict(entry.get("three_state", {})), related)


def evaluate(expression, levels):
    """Liberty boolean expression (! ' & * | + ^ and juxtaposition as AND) at given pin levels."""
    pattern = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_\[\]]*|[!&|^()*+']|[01])")
    tokens = []
    cursor = 0
    while cursor < len(expression.rstrip()):
        match = pattern.match(expression, cursor)
        if not match:
            raise StateError(f"expression {expression!r} has {expression[cursor:].strip()[:1]!r}, which is not Liberty")
        tokens.append(match.group(1))
        cursor = match.end()
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise StateError(f"expression {expression!r} ends early")
        position += 1
        return tokens[position - 1]

    def primary():
        token = peek()
        if token is None:
            raise StateError(f"expression {expression!r} ends early")
        if token == "!":
            take()
            return not primary()
        if token == "(":
            take()
            value = disjunction()
            if take() != ")":
                raise StateError(f"expression {expression!r} has an unclosed bracket")
        elif token in ("0", "1"):
            take()
            value = token == "1"
        elif re.match(r"[A-Za-z_]", token):
            take()
            if token not in levels:
                raise StateError(f"expression {expression!r} names {token}, which has no level")
            value = bool(levels[token])
        else:
            raise StateError(f"expression {expression!r} has {token!r} out of place")
        while peek() == "'":
            take()
            value = not value
        return value

    def conjunction():
        value = primary()
        while peek() is not None and peek() not in ("|", "+", "^", ")"):
            if peek() in ("&", "*"):
                take()
            value = primary() and value
        return value

    def exclusive():
        value = conjunction()
        while peek() == "^":
            take()
            value = conjunction() != value
        return value

    def disjunction():
        value = exclusive()
        while peek() in ("|", "+"):
            take()
            value = exclusive() or value
        return value

    result = disjunction()
    if position != len(tokens):
        raise StateError(f"expression {expression!r} has trailing {tokens[position]!r}")
    return result


def state_name(levels):
    return ",".join(f"{pin}={level}" for pin, level in levels.items()) or "-"


def gray(count):
    return [index ^ (index >> 1) for index in range(1 << count)]


def pin_states(view, pin):
    """Every combination of the other inputs, in Gray-code order; a three-state pin only where it is off."""
    others = [name for name in view.inputs if name != pin]
    states = []
    for code in gray(len(others)):
        levels = {name: (code >> (len(others) - 1 - index)) & 1 for index, name in enumerate(others)}
        if pin in view.three_state and not evaluate(view.three_state[pin], levels):
            continue
        states.append(levels)
    if not states:
        raise StateError(f"{view.name} {pin}: no reachable state")
    return states


def plan(view):
    """(pin, levels) for every measured pin and state of one cell."""
    rows = []
    for pin in view.measured:
        for levels in pin_states(view, pin):
            rows.append((pin, levels))
    return rows
