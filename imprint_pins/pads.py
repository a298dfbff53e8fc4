import tomllib
from dataclasses import dataclass, field
from importlib import resources

from .corners import read_cell_pins
from .graph import alias_groups, side_inputs
from .states import CellView, ProbePlan, bits, gray, state_name

DIRECTIONS = ("input", "inout", "output")
TABLE_KEYS = {"held", "open", "modes", "resistive", "unreachable"}


class PadError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    """A set of levels and the reason that puts the combinations matching it out of the measurement."""
    pin: str | None
    when: dict
    reason: str

    def matches(self, pin, levels):
        if self.pin is not None and self.pin != pin:
            return False
        return all(levels.get(name) == level for name, level in self.when.items())


@dataclass
class ModeTable:
    name: str
    held: dict
    open: list
    modes: dict
    resistive: list
    unreachable: list


@dataclass
class PadPlan:
    """The probes of one pad, and every combination left out with its reason."""
    rows: list
    listed: list = field(default_factory=list)
    side: dict = field(default_factory=dict)
    aliases: list = field(default_factory=list)

    def unmeasured(self):
        """Pins with no measured combination at all, each with the reason of its first listed row."""
        measured = {row.pin for row in self.rows}
        reasons = {}
        for pin, _, reason in self.listed:
            if pin not in measured:
                reasons.setdefault(pin, reason)
        return reasons


def level(value, where):
    if isinstance(value, bool) or value not in (0, 1):
        raise PadError(f"{where} is {value!r}, not 0 or 1")
    return value


def rules(entries, where, pin_required):
    if not isinstance(entries, list):
        raise PadError(f"{where} is not a list of tables")
    found = []
    for number, entry in enumerate(entries, start=1):
        place = f"{where} entry {number}"
        if not isinstance(entry, dict):
            raise PadError(f"{place} is not a table")
        unknown = set(entry) - {"pin", "when", "reason"}
        if unknown:
            raise PadError(f"{place} has unknown key {sorted(unknown)[0]}")
        if pin_required and not isinstance(entry.get("pin"), str):
            raise PadError(f"{place} names no pin")
        reason = entry.get("reason")
        if not isinstance(reason, str) or not reason.strip():
            raise PadError(f"{place} gives no reason")
        when = entry.get("when", {})
        if not isinstance(when, dict) or (not pin_required and not when):
            raise PadError(f"{place}: when must be a table of levels")
        found.append(Rule(entry.get("pin"), {name: level(value, f"{place} when {name}") for name, value in when.items()},
                          reason.strip()))
    return found


def mode_table(name, entry=None):
    """The pad mode table of one pad, from pads.toml unless an entry is given."""
    if entry is None:
        catalogue = tomllib.loads(resources.files("imprint_pins").joinpath("pads.toml").read_text())
        entry = catalogue.get(name)
        if entry is None:
            raise PadError(f"pad {name} has no pad mode table")
    where = f"pad mode table of {name}"
    unknown = set(entry) - TABLE_KEYS
    if unknown:
        raise PadError(f"{where}: unknown key {sorted(unknown)[0]}")
    for key in ("held", "modes"):
        if not isinstance(entry.get(key, {}), dict):
            raise PadError(f"{where}: {key} is not a table of pins")
    held = {pin: level(value, f"{where}: held {pin}") for pin, value in entry.get("held", {}).items()}
    opened = entry.get("open", [])
    if not isinstance(opened, list) or not all(isinstance(pin, str) for pin in opened):
        raise PadError(f"{where}: open is not a list of pin names")
    both = sorted(set(held) & set(opened))
    if both:
        raise PadError(f"{where}: {both[0]} is both held and open")
    return ModeTable(name, held, list(opened), dict(entry.get("modes", {})),
                     rules(entry.get("resistive", []), f"{where}: resistive", True),
                     rules(entry.get("unreachable", []), f"{where}: unreachable", False))


def pad_view(name, liberty):
    """Cell view of a pad from its shipped Liberty: inputs and inouts are measured, outputs left open."""
    pins = read_cell_pins(liberty, name)
    if pins is None:
        raise PadError(f"{liberty}: cell {name} is not in the file")
    inputs, outputs, related, directions = [], {}, {}, {}
    for pin, entry in pins.items():
        direction = entry.get("direction")
        if direction not in DIRECTIONS:
            raise PadError(f"{liberty}: {name} pin {pin} has direction {direction!r}")
        power, ground = entry.get("related_power_pin"), entry.get("related_ground_pin")
        if not power or not ground:
            raise PadError(f"{liberty}: {name} pin {pin} has no related_power_pin and related_ground_pin")
        related[pin] = (power, ground)
        directions[pin] = direction
        if direction == "output":
            outputs[pin] = None
        else:
            inputs.append(pin)
    return CellView(name, inputs, outputs, {}, related, directions=directions)


def check_table(view, table, ports, partner):
    """Every pin the table names is a pin of the view, and every input is held, open or in an alias group."""
    named = list(table.held) + table.open + [rule.pin for rule in table.resistive]
    named += [pin for rule in table.resistive + table.unreachable for pin in rule.when]
    for pin in named:
        if pin not in view.pins:
            raise PadError(f"pad mode table of {view.name} names {pin}, which is not a pin of its shipped Liberty")
    for pin in view.pins:
        if pin not in ports:
            raise PadError(f"{view.name}: the netlist has no port {pin}, which its shipped Liberty gives")
    for members in {tuple(members) for members in partner.values()}:
        both = [pin for pin in members if pin in table.held]
        if len(both) > 1:
            raise PadError(f"pad mode table of {view.name} holds {both[0]} and {both[1]}, which are joined by "
                           "resistors only; hold one and the others are left open")
    loose = [pin for pin in view.inputs if pin not in table.held and pin not in table.open and pin not in partner]
    if loose:
        raise PadError(f"pad mode table of {view.name} neither holds nor opens {loose[0]}")


def pad_plan(view, table, circuit, rails):
    """Probes of every measured pin over every combination of its side inputs.

    The members of an alias group other than the one driven are left open, both when the group
    holds the measured pin and when it is a side input, so no source faces another through the
    group's resistors.
    """
    groups = alias_groups(circuit, rails)
    partner = {}
    for group in groups:
        members = [port for port, _ in group]
        for port in members:
            partner[port] = members
    check_table(view, table, circuit.ports, partner)
    plan = PadPlan([], aliases=groups)
    wired = {node for device in circuit.devices for node in device.terminals.values()}
    for pin in view.inputs:
        if pin not in wired:
            plan.listed.append((pin, "-", "not measured: joined to no device in the netlist"))
            continue
        whole = [rule for rule in table.resistive if rule.pin == pin and not rule.when]
        if whole:
            plan.listed.append((pin, "-", f"resistive: {whole[0].reason}"))
            continue
        quiet = set(partner.get(pin, [pin])) | set(table.open)
        side = []
        for port in side_inputs(circuit, rails, pin):
            if port in quiet or port not in view.inputs:
                continue
            group = partner.get(port, [port])
            if any(member in side for member in group):
                continue
            side.append(port)
        plan.side[pin] = side
        held = {port: value for port, value in table.held.items()
                if port not in side and port not in quiet and not any(port in partner.get(s, []) for s in side)}
        for code in gray(len(side)):
            levels = bits(side, code)
            seen = {**held, **levels}
            rule = next((rule for rule in table.resistive + table.unreachable if rule.matches(pin, seen)), None)
            if rule is not None:
                kind = "resistive" if rule in table.resistive else "unreachable"
                plan.listed.append((pin, state_name(levels), f"{kind}: {rule.reason}"))
                continue
            plan.rows.append(ProbePlan(pin, levels, held=dict(held)))
    if not plan.rows:
        raise PadError(f"{view.name}: no pin has a combination left to measure")
    return plan

