import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

from .curve import MeasureError
from .netlists import NetlistError, instance_target, subckt_blocks

KEYS = ("pin", "instance", "terminal", "reason")


class KnownError(Exception):
    pass


@dataclass(frozen=True)
class KnownResistor:
    """A resistor of the cell between a pin and a supply, whose current the benches sense and remove.

    supply is the net that the instance's terminal meets in the top subcircuit, filled in by resolve().
    """
    pin: str
    instance: str
    terminal: str
    reason: str
    supply: str = ""

    @property
    def source(self):
        return f"vimprint_{self.instance.lower()}"

    @property
    def node(self):
        return f"imprint_{self.instance.lower()}"

    def sensed(self, index):
        """The sense source of probe index, by its name in the flattened deck."""
        return f"v.x{index}.{self.source}"


def declarations(entries, where):
    """Known resistors from a list of tables with pin, instance, terminal and reason; a table alone is one."""
    if isinstance(entries, dict):
        entries = [entries]
    if not isinstance(entries, list):
        raise KnownError(f"{where}: known_resistor is not a table or a list of tables")
    found = []
    for number, entry in enumerate(entries, start=1):
        place = f"{where}: known_resistor entry {number}"
        if not isinstance(entry, dict):
            raise KnownError(f"{place} is not a table")
        unknown = sorted(set(entry) - set(KEYS))
        if unknown:
            raise KnownError(f"{place} has unknown key {unknown[0]}")
        for key in KEYS:
            value = entry.get(key)
            if not isinstance(value, str) or not value.strip():
                raise KnownError(f"{place} gives no {key}")
        if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", entry["instance"].strip()):
            raise KnownError(f"{place}: instance {entry['instance']!r} is not a plain instance name")
        known = KnownResistor(*(entry[key].strip() for key in KEYS))
        if any(other.pin == known.pin for other in found):
            raise KnownError(f"{place}: pin {known.pin} has a known resistor already")
        found.append(known)
    return found


def instance_nets(line, ports, where):
    """The nets of an X line, one for each port of the subcircuit it calls."""
    words = line.split()
    nets = words[1:1 + len(ports)]
    if len(nets) != len(ports) or any("=" in net or "{" in net for net in nets) \
            or words[1 + len(ports)].lower() != instance_target(line).lower():
        raise NetlistError(f"{where} does not give one net for each of the {len(ports)} ports of "
                           f"{instance_target(line)}: {line.strip()}")
    return nets


def locate(blocks, cell, known, origin):
    """Index of the instance's line in the top block, the index of the terminal's net, and that net."""
    if cell.lower() not in blocks:
        raise NetlistError(f"{origin}: no subcircuit {cell}")
    name, body = blocks[cell.lower()]
    lines = [index for index, line in enumerate(body[1:], start=1)
             if line.split()[:1] and line.split()[0].lower() == known.instance.lower()]
    where = f"{origin}: known resistor of {cell} {known.pin}"
    if not lines:
        raise NetlistError(f"{where}: {name} has no instance {known.instance}")
    line = body[lines[0]]
    if not known.instance.lower().startswith("x"):
        raise NetlistError(f"{where}: {known.instance} is not a subcircuit instance, so it has no named terminals")
    target = instance_target(line)
    if target.lower() not in blocks:
        raise NetlistError(f"{where}: {known.instance} calls {target}, which the netlist does not define, so its "
                           "terminals are unknown")
    ports = [word for word in blocks[target.lower()][1][0].split()[2:] if "=" not in word]
    terminals = [port.lower() for port in ports]
    if known.terminal.lower() not in terminals:
        raise NetlistError(f"{where}: {target}, called by {known.instance}, has no terminal {known.terminal}")
    nets = instance_nets(line, ports, f"{where}: {known.instance}")
    position = terminals.index(known.terminal.lower())
    others = [net.lower() for place, net in enumerate(nets) if place != position]
    if known.pin.lower() not in others:
        raise NetlistError(f"{where}: {known.instance} does not meet pin {known.pin} on any other terminal")
    top_ports = [word for word in body[0].split()[2:] if "=" not in word]
    supply = next((port for port in top_ports if port.lower() == nets[position].lower()), None)
    if supply is None:
        raise NetlistError(f"{where}: terminal {known.terminal} of {known.instance} meets net {nets[position]}, "
                           f"which is not a port of {name}")
    taken = {word.lower() for statement in body for word in statement.split()}
    if known.node in taken or known.source in taken:
        raise NetlistError(f"{where}: {name} already uses the name {known.node} or {known.source}")
    return lines[0], 1 + position, supply


def resolve(source, cell, known):
    """The declarations with the supply each resistor meets, held against the kit's or the given netlist."""
    blocks = subckt_blocks(source)
    found = []
    for item in known:
        _, _, supply = locate(blocks, cell, item, source)
        found.append(replace(item, supply=supply))
    return found


def check_supplies(known, voltage_map, cell, header):
    for item in known:
        if item.supply not in voltage_map:
            raise KnownError(f"{cell} {item.pin}: the known resistor {item.instance} meets {item.supply}, which is "
                             f"not a supply of the voltage_map in {header}")


def attach(probes, known):
    by_pin = {item.pin: item for item in known}
    return [replace(probe, known=by_pin.get(probe.pin)) for probe in probes]


def sense_copy(path, cell, known):
    """Put a 0 V source in series with each known resistor on its supply side, in a netlist copy.

    The copy must hold the cell's statements on single lines, as write_pad_copy writes them.
    """
    if not known:
        return
    path = Path(path)
    blocks = subckt_blocks(path)
    lines = path.read_text().splitlines()
    heads = [index for index, line in enumerate(lines)
             if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == cell.lower()]
    if len(heads) != 1:
        raise NetlistError(f"{path}: {len(heads)} .subckt lines of {cell}, not one")
    head = heads[0]
    if any(line.startswith("+") for line in lines[head:]):
        raise NetlistError(f"{path}: continuation lines in the copy of {cell}")
    added = []
    for item in known:
        index, position, supply = locate(blocks, cell, item, path)
        words = lines[head + index].split()
        words[position] = item.node
        lines[head + index] = " ".join(words)
        added.append(f"{item.source} {supply} {item.node} 0")
    lines[head + 1:head + 1] = added
    path.write_text("\n".join(lines) + "\n")


def deck_lines(probe):
    """The removal of the known resistor's current from the probe's integrator, and its own integrator."""
    if probe.known is None:
        return []
    n, sensed = probe.index, probe.known.sensed(probe.index)
    return [
        f"fk{n} 0 q{n} {sensed} 1e12",
        f"fr{n} 0 k{n} {sensed} -1e12",
        f"ck{n} k{n} 0 1",
        f"rk{n} k{n} 0 1e9",
    ]


def split_static(values):
    """Static pin currents less the sense current (low, high) and the sense currents, or None."""
    values = tuple(values)
    if len(values) == 2:
        return values, None
    if len(values) == 4:
        return values[:2], values[2:]
    raise MeasureError(f"static currents {values!r} are neither a pair nor a pair with its sense currents")


def line_through(levels, sense, what):
    """Conductance and Thevenin level of the known resistor from its current (A, out of the pin) at two levels."""
    (low, high), (into_low, into_high) = levels, sense
    if not all(math.isfinite(value) for value in (low, high, into_low, into_high)) or high == low:
        raise MeasureError(f"{what}: levels {low:g} and {high:g} V with sense currents {into_low:g} and "
                         f"{into_high:g} A give no conductance")
    conductance = (into_high - into_low) / (high - low)
    if not conductance > 0:
        raise MeasureError(f"{what}: sense currents {into_low:g} A at {low:g} V and {into_high:g} A at {high:g} V "
                         "give no positive conductance")
    return conductance, low - into_low / conductance
