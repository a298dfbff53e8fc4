import re
import tomllib
from dataclasses import dataclass, field
from importlib import resources



class StateError(Exception):
    pass


FF_KEYS = ("state", "inverted", "clocked_on", "next_state")


@dataclass(frozen=True)
class FlipFlop:
    state: str
    inverted: str
    clocked_on: str
    next_state: str


@dataclass
class CellView:
    name: str
    inputs: list
    outputs: dict
    three_state: dict = field(default_factory=dict)
    related: dict = field(default_factory=dict)
    ff: FlipFlop | None = None
    directions: dict = field(default_factory=dict)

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
    ff = flip_flop(name, entry["ff"], inputs, outputs) if "ff" in entry else None
    return CellView(name, inputs, outputs, dict(entry.get("three_state", {})), related, ff)


def flip_flop(name, entry, inputs, outputs):
    if not isinstance(entry, dict):
        raise StateError(f"{name}: ff is {entry!r}, not a table of {', '.join(FF_KEYS)}")
    for key in entry:
        if key not in FF_KEYS:
            raise StateError(f"{name}: ff has {key}, which is none of {', '.join(FF_KEYS)}")
    for key in FF_KEYS:
        if key not in entry:
            raise StateError(f"{name}: ff has no {key}")
        if not isinstance(entry[key], str) or not entry[key].strip():
            raise StateError(f"{name}: ff {key} is {entry[key]!r}, not a name or an expression")
    ff = FlipFlop(**{key: entry[key].strip() for key in FF_KEYS})

    if ff.clocked_on not in inputs:
        raise StateError(f"{name}: ff clocked_on {ff.clocked_on!r} is not an input of the cell")
    taken = set(inputs) | set(outputs)
    for key in ("state", "inverted"):
        value = getattr(ff, key)
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", value) or value in taken:
            raise StateError(f"{name}: ff {key} {value!r} is not a new name")
        taken.add(value)

    data = [pin for pin in inputs if pin != ff.clocked_on]
    strays = sorted(set(re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*", ff.next_state)) - set(data))
    if strays:
        raise StateError(f"{name}: ff next_state names {strays[0]}, which is not an input other than {ff.clocked_on}")
    try:
        evaluate(ff.next_state, dict.fromkeys(data, 0))
    except StateError as error:
        raise StateError(f"{name}: ff next_state: {error}") from None
    return ff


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


def parse_state(text):
    """Levels of a state name as state_name writes it; anything else is an error."""
    levels = {}
    for part in text.split(","):
        name, sign, value = part.partition("=")
        if not sign or not name or value not in ("0", "1") or name in levels:
            raise StateError(f"state {text!r}: {part!r} is not one PIN=0 or PIN=1")
        levels[name] = int(value)
    return levels


HELD_LEVELS = "held levels"
NO_SIDE_INPUT = "no side input"


def short_state(state, held):
    """A state name with every level equal to its held level left out; PORT@hold is held to PORT's level."""
    if state == "-":
        return NO_SIDE_INPUT
    levels = parse_state(state)
    kept = {name: level for name, level in levels.items() if held.get(name.removesuffix("@hold")) != level}
    return state_name(kept) if kept else HELD_LEVELS


def held_line(held):
    return "Held levels: " + (", ".join(f"{name}={level}" for name, level in held.items()) or "none") + "."


def parse_held(line):
    """Levels of a line as held_line writes it; anything else is an error."""
    text = line.removeprefix("Held levels: ")
    if text == line or not text.endswith("."):
        raise StateError(f"{line!r} is not a line of held levels")
    text = text[:-1]
    if text == "none":
        return {}
    return parse_state(text.replace(", ", ","))


def gray(count):
    return [index ^ (index >> 1) for index in range(1 << count)]


def bits(names, code):
    return {name: (code >> (len(names) - 1 - index)) & 1 for index, name in enumerate(names)}


@dataclass
class ProbePlan:
    pin: str
    levels: dict
    stored: dict = field(default_factory=dict)
    preamble: list = field(default_factory=list)
    held: dict = field(default_factory=dict)

    @property
    def state(self):
        return state_name({**self.levels, **self.stored})

    def __iter__(self):
        # callers that unpack (pin, levels) would drop the stored value and the preamble, so a flop row refuses
        if self.stored or self.held:
            raise StateError(f"{self.pin} at {self.state}: a state with a stored value or held inputs does not unpack as (pin, levels)")
        return iter((self.pin, self.levels))


def blocked(view, pin, levels, stored):
    """Why a combination can't be set up for the pin, or None."""
    if pin in view.three_state and not evaluate(view.three_state[pin], {**levels, **stored}):
        return f"{pin} drives at these levels, its three_state {view.three_state[pin]} being false"

    # the warm-up rise of the clock loads next_state, and the measured rise loads the same value again
    if view.ff and pin == view.ff.clocked_on:
        loaded = int(evaluate(view.ff.next_state, levels))
        if stored[view.ff.state] != loaded:
            return f"the warm-up rise of {pin} loads {view.ff.state}={loaded} from next_state {view.ff.next_state}"
    return None


def combinations(view, pin):
    """(levels, stored, reason) for every combination of the other inputs and the stored value, in Gray-code order."""
    others = [name for name in view.inputs if name != pin]
    names = others + ([view.ff.state] if view.ff else [])
    rows = []
    for code in gray(len(names)):
        values = bits(names, code)
        levels = {name: values[name] for name in others}
        stored = {view.ff.state: values[view.ff.state]} if view.ff else {}
        rows.append((levels, stored, blocked(view, pin, levels, stored)))
    return rows


def reachable(view, pin):
    rows = [(levels, stored) for levels, stored, reason in combinations(view, pin) if reason is None]
    if not rows:
        raise StateError(f"{view.name} {pin}: no reachable state")
    return rows


def pin_states(view, pin):
    """Levels of every reachable state of a pin; a flop's states hold the stored value under the ff's state name."""
    return [{**levels, **stored} for levels, stored in reachable(view, pin)]


def loading_levels(view, pin, stored):
    """Levels of the other data inputs that make next_state the stored value at either level of the pin."""
    ff = view.ff
    value = stored[ff.state]
    free = [name for name in view.inputs if name not in (pin, ff.clocked_on)]
    for code in gray(len(free)):
        levels = bits(free, code)
        if all(evaluate(ff.next_state, {**levels, pin: level}) == bool(value) for level in (0, 1)):
            return levels
    raise StateError(f"{view.name} {pin}: no levels of {', '.join(free) or 'the other inputs'} "
                     f"load {ff.state}={value} while {pin} is free")


def preamble(view, pin, levels, stored):
    """Steps of {port: level} that leave the stored value in the flop and the side inputs at the state's levels.

    In the kit's sdfxtp_1 the master pass gate conducts while CLK is low and the slave's while CLK
    is high, each latch keeping its value through a clocked feedback inverter. So the side inputs
    move under CLK high without touching the stored value, and with CLK low afterwards the master
    follows the scan mux while the slave keeps the stored value.
    """
    if view.ff is None or pin == view.ff.clocked_on:
        return []
    clock = view.ff.clocked_on
    side = {name: level for name, level in levels.items() if name != clock}
    return [
        {clock: 0, **loading_levels(view, pin, stored)},
        {clock: 1},
        {clock: 1, **side},
        {clock: levels[clock]},
    ]


def plan(view):
    """A ProbePlan for every measured pin and reachable state of one cell."""
    rows = []
    for pin in view.measured:
        for levels, stored in reachable(view, pin):
            rows.append(ProbePlan(pin, levels, stored, preamble(view, pin, levels, stored)))
    return rows


def unreachable(view):
    """(pin, state, reason) for every combination that plan leaves out."""
    rows = []
    for pin in view.measured:
        for levels, stored, reason in combinations(view, pin):
            if reason is not None:
                rows.append((pin, state_name({**levels, **stored}), reason))
    return rows
