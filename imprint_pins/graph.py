import math
import re
from collections import defaultdict, deque
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np


class GraphError(Exception):
    pass


KIT_PREFIX = "sky130_fd_pr__"
FETS = (("esd_nfet", "nfet"), ("esd_pfet", "pfet"), ("nfet", "nfet"), ("pfet", "pfet"))
TRANSISTORS = ("nfet", "pfet")

# sheet resistance in ohms per square and electrical width loss in microns of the kit's
# poly resistor at the nominal resistor corner and tt; other resistor models get no value
SHEETS = {"sky130_fd_pr__res_generic_po": (48.2, 0.056)}

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?", re.IGNORECASE)


class Device(NamedTuple):
    name: str
    kind: str
    terminals: dict
    value: float | None
    # width over length of a transistor, times its multipliers, where the netlist gives them plainly
    size: float | None = None


@dataclass
class Circuit:
    top: str
    ports: list
    devices: list
    directions: dict = field(default_factory=dict)

    def nodes(self):
        """Ports first, then every other node in the order the devices name them."""
        seen = dict.fromkeys(self.ports)
        for device in self.devices:
            seen.update(dict.fromkeys(device.terminals.values()))
        return list(seen)


class Region(NamedTuple):
    nodes: frozenset
    devices: frozenset


@dataclass
class Definition:
    name: str
    ports: list
    lines: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)


def plain_number(text):
    """A number with an optional SPICE scale letter, or None for an expression or a name."""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    value = float(match.group(1))
    if match.group(2):
        value *= SCALES[match.group(2).lower()]
    return value


def logical_lines(path):
    """Cards with continuations joined, each with its first line number; comment lines kept apart."""
    lines = []
    last = None
    with open(path, encoding="utf-8", errors="replace") as handle:
        for number, raw in enumerate(handle, 1):
            text = raw.strip()
            if not text:
                continue
            if text.startswith("*"):
                lines.append((number, text))
                continue
            text = re.sub(r"\s*=\s*", "=", re.sub(r"(^|\s)[$;].*$", "", text)).strip()
            if text.startswith("+"):
                if last is None:
                    raise GraphError(f"{path}:{number}: continuation line with no card before it")
                lines[last] = (lines[last][0], lines[last][1] + " " + text[1:].strip())
                continue
            if text:
                last = len(lines)
                lines.append((number, text))
    return lines


def read_definitions(path):
    path = Path(path)
    if not path.is_file():
        raise GraphError(f"{path}: no such netlist")
    definitions = {}
    global_nets = {"0"}
    current = None
    for number, text in logical_lines(path):
        words = text.split()
        card = words[0].lower()
        if card == "*.pininfo" and current is not None:
            for word in words[1:]:
                port, colon, direction = word.rpartition(":")
                if not colon or not port or not direction:
                    raise GraphError(f"{path}:{number}: PININFO entry {word} is not PORT:DIRECTION")
                current.directions[port] = direction.upper()
            continue
        if card.startswith("*"):
            continue
        if card == ".subckt":
            if current is not None:
                raise GraphError(f"{path}:{number}: .subckt inside subcircuit {current.name}")
            if len(words) < 2:
                raise GraphError(f"{path}:{number}: .subckt with no name")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = Definition(words[1], ports)
        elif card == ".ends":
            if current is None:
                raise GraphError(f"{path}:{number}: .ends with no .subckt open")
            if current.name.lower() in definitions:
                raise GraphError(f"{path}:{number}: subcircuit {current.name} is defined twice")
            definitions[current.name.lower()] = current
            current = None
        elif card == ".global":
            global_nets.update(word.lower() for word in words[1:])
        elif current is not None:
            current.lines.append((number, text))
    if current is not None:
        raise GraphError(f"{path}: subcircuit {current.name} has no .ends")
    return definitions, global_nets


def resistance(model, given, parameters, where):
    """Ohms of one resistor, or None where the netlist does not give them plainly."""
    count = plain_number(parameters.get("m", "1"))
    if count is None:
        return None
    if count <= 0:
        raise GraphError(f"{where}: multiplier m={parameters['m']} is not positive")
    if model is not None and model.lower() in SHEETS:
        sheet, loss = SHEETS[model.lower()]
        width = plain_number(parameters.get("w", ""))
        length = plain_number(parameters.get("l", ""))
        extra = plain_number(parameters.get("r", "0"))
        if width is None or length is None or extra is None:
            return None
        if width - loss <= 0:
            raise GraphError(f"{where}: width {width} um is not wider than the {loss} um the kit takes off")
        ohms = sheet * length / (width - loss) + extra
    elif given is not None:
        ohms = plain_number(given)
    elif "r" in parameters:
        ohms = plain_number(parameters["r"])
    else:
        return None
    if ohms is not None and ohms < 0:
        raise GraphError(f"{where}: resistance {ohms} ohm is negative")
    return None if ohms is None else ohms / count


def transistor_size(parameters, where):
    """W/L times m and mult, or None where a figure is missing or not a plain number."""
    numbers = {key: plain_number(parameters.get(key, default))
               for key, default in (("w", ""), ("l", ""), ("m", "1"), ("mult", "1"), ("nf", "1"))}
    if any(value is None for value in numbers.values()):
        return None
    if any(value <= 0 for value in numbers.values()):
        raise GraphError(f"{where}: transistor size {parameters} has a figure that is not positive")
    return numbers["w"] / numbers["l"] * numbers["m"] * numbers["mult"]


def kit_device(name, model, nodes, parameters, where):
    kind = model.lower()[len(KIT_PREFIX):]
    for prefix, polarity in FETS:
        if kind.startswith(prefix):
            if len(nodes) != 4:
                raise GraphError(f"{where}: {model} takes d g s b, the line gives {len(nodes)} nodes")
            return Device(name, polarity, dict(zip("dgsb", nodes)), None, transistor_size(parameters, where))
    if kind.startswith("res"):
        if len(nodes) not in (2, 3):
            raise GraphError(f"{where}: {model} takes two terminals and an optional body, the line gives {len(nodes)}")
        terminals = dict(zip(("1", "2", "body"), nodes))
        return Device(name, "resistor", terminals, resistance(model, None, parameters, where))
    for prefix, passive in (("diode", "diode"), ("cap", "capacitor")):
        if kind.startswith(prefix):
            if len(nodes) < 2:
                raise GraphError(f"{where}: {model} needs two terminals, the line gives {len(nodes)}")
            return Device(name, passive, {str(index): node for index, node in enumerate(nodes, 1)}, None)
    raise GraphError(f"{where}: {model} is not a transistor, resistor, diode or capacitor of the kit")


def flatten(path, top):
    """The top cell's devices with instance paths joined by '/'."""
    definitions, global_nets = read_definitions(path)
    if top.lower() not in definitions:
        raise GraphError(f"{path}: no subcircuit {top}")
    devices = []
    unknown = {}

    def expand(definition, bindings, prefix, stack):
        nets = dict(bindings)

        def net(local):
            key = local.lower()
            if key not in nets:
                nets[key] = local if key in global_nets else prefix + local
            return nets[key]

        for number, text in definition.lines:
            where = f"{path}:{number}"
            words = text.split()
            name = words[0]
            positional = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    parameters[key.lower()] = value
            letter = name[0].lower()

            if letter == "x":
                if len(positional) < 2:
                    raise GraphError(f"{where}: instance {name} names no nodes and subcircuit")
                reference, nodes = positional[-1], positional[:-1]
                if reference.lower().startswith(KIT_PREFIX):
                    devices.append(kit_device(prefix + name, reference, [net(node) for node in nodes], parameters, where))
                elif reference.lower() in definitions:
                    inner = definitions[reference.lower()]
                    if inner.name.lower() in stack:
                        raise GraphError(f"{where}: {inner.name} instantiates itself")
                    if len(nodes) != len(inner.ports):
                        raise GraphError(f"{where}: {name} gives {len(nodes)} nodes to {inner.name}, which has {len(inner.ports)} ports")
                    inner_bindings = {port.lower(): net(node) for port, node in zip(inner.ports, nodes)}
                    expand(inner, inner_bindings, prefix + name + "/", stack | {inner.name.lower()})
                else:
                    unknown.setdefault(reference, where)
            elif letter == "r":
                if len(positional) < 2:
                    raise GraphError(f"{where}: resistor {name} needs two nodes")
                rest = positional[2:]
                given = rest[0] if rest and plain_number(rest[0]) is not None else None
                model = rest[0] if rest and given is None else None
                terminals = {"1": net(positional[0]), "2": net(positional[1])}
                devices.append(Device(prefix + name, "resistor", terminals, resistance(model, given, parameters, where)))
            elif letter in "cd":
                if len(positional) < 2:
                    raise GraphError(f"{where}: {name} needs two nodes")
                kind = "capacitor" if letter == "c" else "diode"
                devices.append(Device(prefix + name, kind, {"1": net(positional[0]), "2": net(positional[1])}, None))
            elif letter == "m":
                if len(positional) != 5:
                    raise GraphError(f"{where}: transistor {name} needs d g s b and a model")
                model = positional[4]
                if not model.lower().startswith(KIT_PREFIX):
                    raise GraphError(f"{where}: transistor {name} uses {model}, not a model of the kit")
                device = kit_device(prefix + name, model, [net(node) for node in positional[:4]], parameters, where)
                if device.kind not in TRANSISTORS:
                    raise GraphError(f"{where}: {model} on an M line is not a transistor")
                devices.append(device)
            else:
                raise GraphError(f"{where}: {name} is not read here (only X, M, R, C and D lines)")

    definition = definitions[top.lower()]
    expand(definition, {port.lower(): port for port in definition.ports}, "", {definition.name.lower()})
    if unknown:
        listed = ", ".join(f"{reference} ({where})" for reference, where in sorted(unknown.items()))
        raise GraphError(f"{path}: {top} uses subcircuits defined nowhere: {listed}")
    directions = {port: definition.directions[port] for port in definition.ports if port in definition.directions}
    return Circuit(definition.name, list(definition.ports), devices, directions)


def checked_rails(circuit, rails):
    rails = set(rails)
    missing = sorted(rails - set(circuit.nodes()))
    if missing:
        raise GraphError(f"{circuit.top}: no node of the cell is named {', '.join(missing)}, given as a rail")
    return rails


def checked_pin(circuit, rails, pin):
    if pin not in circuit.ports:
        raise GraphError(f"{circuit.top}: {pin} is not a port")
    if pin in rails:
        raise GraphError(f"{circuit.top}: {pin} is a rail")


def joined(nodes, pairs):
    parent = {node: node for node in nodes}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second in pairs:
        parent[root(first)] = root(second)
    groups = {}
    for node in nodes:
        groups.setdefault(root(node), set()).add(node)
    return list(groups.values())


def channel(device):
    if device.kind in TRANSISTORS:
        return device.terminals["d"], device.terminals["s"]
    if device.kind == "resistor":
        return device.terminals["1"], device.terminals["2"]
    return None


def components(circuit, rails):
    """Nodes joined by channels and resistors, never through a rail; rails belong to none."""
    rails = checked_rails(circuit, rails)
    nodes = [node for node in circuit.nodes() if node not in rails]
    pairs = []
    for device in circuit.devices:
        ends = channel(device)
        if ends and ends[0] not in rails and ends[1] not in rails:
            pairs.append(ends)
    return joined(nodes, pairs)


def reach(circuit, rails, pin, depth=None):
    """Components, each node's component, and the components of the pin's region, or of the stages
    its gates drive up to depth."""
    groups = components(circuit, rails)
    checked_pin(circuit, rails, pin)
    home = {node: index for index, group in enumerate(groups) for node in group}
    fanout = defaultdict(set)
    for device in circuit.devices:
        gate = device.terminals.get("g") if device.kind in TRANSISTORS else None
        if gate is None or gate in rails:
            continue
        for end in channel(device):
            if end not in rails:
                fanout[home[gate]].add(home[end])
    reached = {home[pin]}
    frontier = set(reached)
    stage = 0
    while frontier and (depth is None or stage < depth):
        frontier = set().union(*(fanout[index] for index in frontier)) - reached
        reached |= frontier
        stage += 1
    return groups, home, reached


def region(circuit, rails, pin):
    """The pin's component, every component driven from it, transitively, and their devices."""
    rails = checked_rails(circuit, rails)
    groups, home, reached = reach(circuit, rails, pin)
    nodes = frozenset().union(*(groups[index] for index in reached))
    devices = frozenset(device.name for device in circuit.devices
                        if any(node in nodes for node in device.terminals.values()))
    return Region(nodes, devices)


def side_inputs(circuit, rails, pin):
    """Ports that drive a gate of the pin's region, traced back through components to the ports."""
    rails = checked_rails(circuit, rails)
    groups, home, reached = reach(circuit, rails, pin)
    ports = set(circuit.ports)

    # an output is driven from inside the cell, so the trace goes on through it
    inputs = {port for port in ports if circuit.directions.get(port) != "O"}

    drivers = defaultdict(list)
    for device in circuit.devices:
        if device.kind in TRANSISTORS and device.terminals["g"] not in rails:
            for end in set(channel(device)) - rails:
                drivers[home[end]].append(device.terminals["g"])

    # ports on the pin's own channel swing with it and are left open, so they are no side inputs
    neighbours = groups[home[pin]] & ports

    found = set()
    traced = set()
    gates = deque(gate for index in reached for gate in drivers[index])
    while gates:
        gate = gates.popleft()
        if gate in inputs:
            found.add(gate)
            continue
        if home[gate] in traced:
            continue
        traced.add(home[gate])
        found.update(groups[home[gate]] & inputs)
        gates.extend(drivers[home[gate]])
    return sorted(found - neighbours)


def node_voltages(nodes, conductances, reference, targets):
    """Volts at each target with one ampere into it and the reference held at 0 V, inf if cut off."""
    connected = joined(nodes, [(a, b) for a, b, _ in conductances])
    island = next(group for group in connected if reference in group)
    inner = [node for node in nodes if node in island and node != reference]
    place = {node: position for position, node in enumerate(inner)}
    matrix = np.zeros((len(inner), len(inner)))
    for first, second, siemens in conductances:
        for a, b in ((first, second), (second, first)):
            if a in place:
                matrix[place[a], place[a]] += siemens
                if b in place:
                    matrix[place[a], place[b]] -= siemens
    volts = []
    for target in targets:
        if target == reference:
            volts.append(0.0)
        elif target not in island:
            volts.append(math.inf)
        else:
            current = np.zeros(len(inner))
            current[place[target]] = 1.0
            volts.append(float(np.linalg.solve(matrix, current)[place[target]]))
    return volts


def series_ohms(members, resistors, unknown):
    """Ohms from each member to the first, with every unvalued resistor set to unknown ohms."""
    ohms = [unknown if resistor.value is None else resistor.value for resistor in resistors]
    ends = [channel(resistor) for resistor in resistors]
    nodes = list(dict.fromkeys(list(members) + [node for pair in ends for node in pair]))
    shorts = joined(nodes, [pair for pair, value in zip(ends, ohms) if value == 0])
    merged = {node: min(group) for group in shorts for node in group}
    conductances = [(merged[a], merged[b], 1.0 / value) for (a, b), value in zip(ends, ohms)
                    if value not in (0, math.inf) and merged[a] != merged[b]]
    return node_voltages(sorted(set(merged.values())), conductances,
                         merged[members[0]], [merged[member] for member in members])


def alias_groups(circuit, rails):
    """Ports joined to each other by resistors only, each with its series ohms to the group's first port."""
    rails = checked_rails(circuit, rails)
    resistors = [device for device in circuit.devices
                 if device.kind == "resistor" and not set(channel(device)) & rails]
    nodes = [node for node in circuit.nodes() if node not in rails]
    groups = []
    for group in joined(nodes, [channel(resistor) for resistor in resistors]):
        members = [port for port in circuit.ports if port in group and port not in rails]
        if len(members) < 2:
            continue
        network = [resistor for resistor in resistors if channel(resistor)[0] in group]

        # an unvalued resistor is tried shorted and open; where both give one figure it does not matter
        low = series_ohms(members, network, 0.0)
        high = series_ohms(members, network, math.inf)
        ohms = [a if math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-12) else None for a, b in zip(low, high)]
        groups.append(list(zip(members, ohms)))
    return groups
