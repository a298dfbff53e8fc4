import math
from collections import defaultdict, deque
from dataclasses import dataclass
from itertools import product

from .graph import GraphError, TRANSISTORS, channel, checked_pin, checked_rails, components, reach, region

CHARGE, WEAK, STRONG = 1, 2, 3
ON, MAYBE, OFF = "on", "maybe", "off"

# origin of a level that only stored charge keeps
CHARGED = "charge"

# rounds per component before a loop that keeps changing is given up
ROUNDS_PER_COMPONENT = 4

# sized strengths, in siemens: a square of channel at full gate drive, a hole's mobility against an
# electron's, the drive of a transistor whose netlist gives no size, what a device passing the level
# it pulls to weakly keeps, a device marked weak, and the margin one side of a fight must win by; a
# path's strength adds the resistances of its devices, and of the paths into a node the strongest counts
SQUARE_SIEMENS = {"nfet": 1e-4, "pfet": 4e-5}
UNSIZED_SQUARES = 1.0
PASSED_FRACTION = 0.25
WEAK_FRACTION = 1e-3
RATIO = 2.0
RAIL_SIEMENS = math.inf
CHARGE_SIEMENS = 1e-30
UNVALUED_OHMS = 1e3
def checked_levels(circuit, what, levels):
    for node, level in levels.items():
        if isinstance(level, bool) or level not in (0, 1):
            raise GraphError(f"{circuit.top}: {what} {node} is given level {level!r}, not 0 or 1")


def checked_inputs(circuit, rails, levels, stored, weak, unknown=()):
    checked_rails(circuit, rails)
    transistors = {device.name for device in circuit.devices if device.kind in TRANSISTORS}
    unknown_weak = sorted(set(weak) - transistors)
    if unknown_weak:
        raise GraphError(f"{circuit.top}: {', '.join(unknown_weak)} given as weak, not a transistor of the cell")
    checked_levels(circuit, "rail", rails)
    checked_levels(circuit, "input", levels)
    checked_levels(circuit, "stored node", stored)
    for port in list(levels) + list(unknown):
        if port not in circuit.ports:
            raise GraphError(f"{circuit.top}: input {port} is not a port")
        if port in rails:
            raise GraphError(f"{circuit.top}: input {port} is a rail")
    both = sorted(set(levels) & set(unknown))
    if both:
        raise GraphError(f"{circuit.top}: input {both[0]} is given a level and left unknown")
    nodes = set(circuit.nodes())
    for node in stored:
        if node not in nodes:
            raise GraphError(f"{circuit.top}: stored node {node} is not a node of the cell")
        if node in rails or node in levels or node in unknown:
            raise GraphError(f"{circuit.top}: stored node {node} is a rail or an input")


def conduction(device, values):
    if device.kind == "resistor":
        return ON
    gate = values[device.terminals["g"]]
    if gate is None:
        return MAYBE
    return ON if gate == (1 if device.kind == "nfet" else 0) else OFF


class Scale:
    """Strengths of drive: three classes as in a plain switch-level model, or siemens from device sizes."""

    def __init__(self, sized):
        self.sized = sized
        self.rail = RAIL_SIEMENS if sized else STRONG
        self.charge = CHARGE_SIEMENS if sized else CHARGE
        self.ratio = RATIO if sized else 1.0

    def device(self, device, weak):
        if not self.sized:
            return WEAK if device.name in weak else STRONG
        if device.kind == "resistor":
            siemens = 1.0 / max(device.value if device.value is not None else UNVALUED_OHMS, 1e-3)
        else:
            squares = device.size if device.size is not None else UNSIZED_SQUARES
            siemens = SQUARE_SIEMENS[device.kind] * squares
        return siemens * WEAK_FRACTION if device.name in weak else siemens

    def through(self, kind, level, strength, own):
        """Strength of a level after one device; a transistor passes the level it does not pull to weakly."""
        degraded = (kind == "nfet" and level == 1) or (kind == "pfet" and level == 0)
        if not self.sized:
            return min(strength, WEAK) if degraded or own == WEAK else min(strength, own)
        # devices in series add their resistances
        series = own if strength == math.inf else 1.0 / (1.0 / strength + 1.0 / own)
        return series * (PASSED_FRACTION if degraded else 1.0)


class Network:
    def __init__(self, circuit, fixed, weak, scale):
        self.fixed = fixed
        self.scale = scale
        self.groups = [sorted(group) for group in components(circuit, {node: 0 for node in fixed})]
        self.home = {node: index for index, group in enumerate(self.groups) for node in group}
        self.members = defaultdict(list)
        self.fanout = defaultdict(set)
        self.floating = set()
        for device in circuit.devices:
            ends = channel(device)
            if not ends or all(end in fixed for end in ends):
                continue
            index = self.home[next(end for end in ends if end not in fixed)]
            self.members[index].append((device, scale.device(device, weak)))
            if device.kind in TRANSISTORS and device.terminals["g"] not in fixed:
                self.fanout[device.terminals["g"]].add(index)

    def drive(self, index, values, stored, level, usable, origins=None):
        """Strongest drive of level reaching each node of a component over devices in the usable states.

        An input left unknown drives both levels when the devices in maybe states are counted, and
        neither when only the devices surely on are. With origins, each node's strongest drive is
        traced to its voltage class: the node or rail it starts from, and whether a transistor of the
        other polarity passed it on the way.
        """
        scale = self.scale
        maybe = MAYBE in usable
        best = {node: scale.charge if stored.get(node) == level else 0 for node in self.groups[index]}
        if origins is not None:
            origins.update({node: (CHARGED, False) for node, strength in best.items() if strength})
        edges = [(device.kind, own, *channel(device)) for device, own in self.members[index]
                 if conduction(device, values) in usable]
        changed = True
        while changed:
            changed = False
            for kind, own, first, second in edges:
                for source, target in ((first, second), (second, first)):
                    if target in self.fixed:
                        continue
                    if source in self.fixed:
                        given = self.fixed[source]
                        strength = scale.rail if given == level or (given is None and maybe) else 0
                    else:
                        strength = best[source]
                    if not strength:
                        continue
                    strength = scale.through(kind, level, strength, own)
                    if strength > best[target]:
                        best[target] = strength
                        changed = True
                        if origins is not None:
                            start, passed = (source, False) if source in self.fixed else origins[source]
                            degraded = (kind == "nfet" and level == 1) or (kind == "pfet" and level == 0)
                            origins[target] = (start, passed or degraded)
        return best

    def settle_component(self, index, values, stored, classes=None):
        origins = [{}, {}] if classes is not None else [None, None]
        sure = [self.drive(index, values, stored, level, (ON,), origins[level]) for level in (0, 1)]
        maybe = [self.drive(index, values, stored, level, (ON, MAYBE)) for level in (0, 1)]
        ratio = self.scale.ratio
        result = {}
        for node in self.groups[index]:
            if sure[1][node] > ratio * maybe[0][node]:
                result[node] = 1
            elif sure[0][node] > ratio * maybe[1][node]:
                result[node] = 0
            else:
                result[node] = None
            if classes is not None:
                classes[node] = origins[result[node]].get(node) if result[node] is not None else None
            if maybe[0][node] == 0 and maybe[1][node] == 0:
                self.floating.add(node)
            else:
                self.floating.discard(node)
        return result

    def settle(self, values, stored, clamped, limit, classes=None):
        """Rounds over the components that saw a gate change; the nodes still changing after limit rounds."""
        pending = set(range(len(self.groups)))
        for _ in range(limit):
            if not pending:
                return set()
            changed = set()
            for index in sorted(pending):
                if all(node in clamped for node in self.groups[index]):
                    continue
                for node, level in self.settle_component(index, values, stored, classes).items():
                    if node not in clamped and values[node] != level:
                        values[node] = level
                        changed.add(node)
            pending = set().union(*(self.fanout[node] for node in changed))
        return changed

    def downstream(self, nodes):
        reached = set(nodes)
        queue = list(nodes)
        while queue:
            node = queue.pop()
            for index in self.fanout[node] | {self.home[node]}:
                for other in set(self.groups[index]) - reached:
                    reached.add(other)
                    queue.append(other)
        return reached


FLOATING = "Z"


def evaluate(circuit, rails, levels, stored=None, weak=frozenset(), unknown=(), sized=False, floating=False,
             classes=None):
    """Logic level of every node (0, 1, or None where undecided) with rails and inputs held.

    Inputs in unknown are held at a level not known, so a node decided all the same is decided for
    both levels of each. With sized, a device's drive is its conductance from W/L, and a fight is
    won by the side at least RATIO times stronger; without it, drives fall in three classes. A dict
    given as classes is filled with each decided node's origin (the rail, input or "charge" its
    strongest drive starts from) and whether a transistor of the other polarity passed it.
    """
    stored = dict(stored or {})
    checked_inputs(circuit, rails, levels, stored, weak, unknown)
    fixed = {**rails, **levels, **dict.fromkeys(unknown)}
    network = Network(circuit, fixed, frozenset(weak), Scale(sized))
    values = {node: fixed.get(node, stored.get(node)) for node in circuit.nodes()}
    limit = ROUNDS_PER_COMPONENT * len(network.groups) + 2

    # latch nodes are held at their stored levels until the rest has settled, so that a loop
    # closed through them starts from a known state instead of staying undecided
    network.settle(values, stored, set(stored), limit)
    restless = network.settle(values, stored, set(), limit, classes)
    for node in network.downstream(restless):
        values[node] = None
    if classes is not None:
        for node, level in fixed.items():
            classes[node] = (node, False)
        for node, level in values.items():
            if level not in (0, 1):
                classes.pop(node, None)

    # with floating, a node cut off from every driver, even through devices that may be on, is
    # marked Z rather than undecided: it keeps whatever charge it had
    if floating:
        loose = network.floating - network.downstream(restless)
        for node in loose:
            if values[node] is None:
                values[node] = FLOATING
    return values


def evaluate_steps(circuit, rails, steps, stored=None, weak=frozenset(), unknown=(), sized=False, loose=()):
    """Levels after a sequence of input steps, each starting from the levels the one before left.

    A node keeps its level as charge into the next step, so a latch whose inputs are cut off by the
    last step holds what the steps before it wrote. Nodes in loose keep no charge from step to step.
    """
    if not steps:
        raise GraphError(f"{circuit.top}: no input steps to evaluate")
    kept = dict(stored or {})
    values = None
    for step in steps:
        missing = [port for port in unknown if port not in step]
        values = evaluate(circuit, rails, step, kept, weak, missing, sized)
        inputs = set(rails) | set(step) | set(missing)
        kept = {node: level for node, level in values.items()
                if level in (0, 1) and node not in inputs and node not in loose}
    return values


def checked_side(circuit, rails, pin, side, held):
    checked_rails(circuit, rails)
    checked_pin(circuit, rails, pin)
    if len(set(side)) != len(side):
        raise GraphError(f"{circuit.top}: a side input is listed twice in {', '.join(side)}")
    for port in side:
        if port == pin or port in held:
            raise GraphError(f"{circuit.top}: side input {port} is also the pin or held")
    if pin in held:
        raise GraphError(f"{circuit.top}: pin {pin} is held")


def gray_code(side):
    for step in range(2 ** len(side)):
        code = step ^ (step >> 1)
        yield {port: (code >> place) & 1 for place, port in enumerate(side)}


def state_groups(circuit, rails, pin, side, held, stored=None, weak=frozenset()):
    """Combinations of the side inputs grouped by the levels they leave in the pin's region."""
    checked_side(circuit, rails, pin, side, held)
    nodes = sorted(region(circuit, list(rails), pin).nodes)

    groups = {}
    order = []
    for combination in gray_code(side):
        states = []
        for level in (0, 1):
            values = evaluate(circuit, rails, {**held, **combination, pin: level}, stored, weak)
            states.append(tuple(values[node] for node in nodes))
        if any(None in state for state in states):
            order.append([combination])
            continue
        key = tuple(states)
        if key not in groups:
            groups[key] = []
            order.append(groups[key])
        groups[key].append(combination)
    return order


def near_nodes(circuit, rails, pin, depth=1):
    """Nodes whose levels set a pin's load: its channel-connected component, the components its
    gates drive to the given depth, and the gates of the devices on its own component."""
    rails = checked_rails(circuit, rails)
    checked_pin(circuit, rails, pin)
    if isinstance(depth, bool) or not isinstance(depth, int) or depth < 0:
        raise GraphError(f"{circuit.top}: depth {depth!r} is not a whole number of stages")
    groups, home, reached = reach(circuit, rails, pin, depth)
    nodes = set().union(*(groups[index] for index in reached))

    # the gates that switch the devices on the pin's own net; those of later stages move its load far less
    own = groups[home[pin]]
    gates = {device.terminals["g"] for device in circuit.devices
             if device.kind in TRANSISTORS and device.terminals["g"] not in rails
             and any(end in own for end in channel(device))}
    return sorted(nodes | gates)


HOLD_MARK = "@hold"

# inputs tried on an undecided cube for one that helps, and splits in a row that may help none
TRIES = 3
STUCK = 2


class Support:
    """Ports that can reach a node through the gates and channels that drive it, traced back to the ports."""

    def __init__(self, circuit, rails):
        rails = checked_rails(circuit, rails)
        self.groups = components(circuit, rails)
        self.home = {node: index for index, group in enumerate(self.groups) for node in group}
        self.ports = set(circuit.ports) - rails
        self.drivers = defaultdict(set)
        for device in circuit.devices:
            if device.kind in TRANSISTORS and device.terminals["g"] not in rails:
                for end in set(channel(device)) - rails:
                    self.drivers[self.home[end]].add(self.home[device.terminals["g"]])
        self.cache = {}

    def component(self, index):
        """Hops back from a component to each port that can reach it."""
        if index not in self.cache:
            hops = {index: 0}
            queue = deque([index])
            while queue:
                current = queue.popleft()
                for other in self.drivers[current]:
                    if other not in hops:
                        hops[other] = hops[current] + 1
                        queue.append(other)
            reached = {}
            for other, count in hops.items():
                for port in self.groups[other] & self.ports:
                    reached[port] = min(count, reached.get(port, count))
            self.cache[index] = reached
        return self.cache[index]

    def of(self, nodes):
        return set().union(*(self.component(self.home[node]) for node in nodes if node in self.home))

    def ranked(self, nodes, names):
        """Names whose ports reach one of the nodes, the fewest hops first, then in the given order."""
        best = {}
        for node in nodes:
            if node not in self.home:
                continue
            reached = self.component(self.home[node])
            for position, name in enumerate(names):
                hops = reached.get(name.removesuffix(HOLD_MARK))
                if hops is not None and (name not in best or (hops, position) < best[name]):
                    best[name] = (hops, position)
        return sorted(best, key=best.get)


@dataclass
class Hold:
    """A hold input at its holding level, the level that lets the latches follow, and the inputs they latch."""
    port: str
    level: int
    latched: tuple

    def before(self, port):
        return port + HOLD_MARK


@dataclass
class Leaf:
    cube: dict
    key: tuple | None


def cube_groups(circuit, rails, pin, side, held, order=(), depth=1, weak=frozenset(), hold=None, limit=4096,
                budget=None, domains=None):
    """Every combination of the side inputs, as cubes grouped by the levels they leave near the pin.

    The combinations are split one input at a time, in the given order and then in the side's, with
    the inputs not yet split left unknown, until the nodes near the pin are decided for both levels of
    the pin. A cube that is decided with inputs still unknown stands for every combination of them.
    A combination still undecided with every input set runs alone. With a hold input at its holding
    level, the latched inputs also take the levels they had before the hold (PORT@hold), which a first
    step writes into the latches. Returns the groups, each a list of cubes, the undecided combinations
    last, each alone, as (cubes, decided) pairs, and the count of evaluations. Once budget evaluations
    are spent, every cube still undecided runs as one. Cubes in which the cell
    itself holds the pin at a level, with the pin left open, form one group for each level.

    A node's key is its level and its voltage class: the domain its strongest drive comes from
    (domains maps rails and inputs to a domain, such as their supply voltage) and whether a
    transistor of the other polarity passed it, so a full level and one a threshold short differ.
    """
    checked_side(circuit, rails, pin, side, held)
    unknown_order = [port for port in order if port not in side and HOLD_MARK not in port]
    if unknown_order:
        raise GraphError(f"{circuit.top}: splitting order names {unknown_order[0]}, not a side input")
    nodes = near_nodes(circuit, rails, pin, depth)
    latched = [port for port in (hold.latched if hold else ()) if port in side]
    holding_known = hold is not None and hold.port in held and held[hold.port] == hold.level

    def holding(cube):
        if hold is None:
            return False
        if hold.port in side:
            return cube.get(hold.port) == hold.level
        return holding_known

    def variables(cube):
        before = [hold.before(port) for port in latched] if holding(cube) else []
        names = [name for name in order if name in side or name in before]
        names += [name for name in side + before if name not in names]
        return [name for name in names if name not in cube]

    evaluations = [0]
    domains = dict(domains or {})
    support = Support(circuit, rails)

    # charge that the preamble leaves on the pin's own channel does not drive it
    own = support.groups[support.home[pin]]

    def run(levels, unknown, stored, classes=None):
        evaluations[0] += 1
        values = evaluate(circuit, rails, levels, stored, weak, unknown, sized=True, floating=True, classes=classes)
        fixed = set(rails) | set(levels) | set(unknown)
        return values, {node: value for node, value in values.items() if value in (0, 1) and node not in fixed}

    def classed(values, classes, node):
        level = values[node]
        if level not in (0, 1):
            return level
        origin, passed = classes[node]
        return level, domains.get(origin, origin) if level else None, passed

    def key(cube):
        free = [port for port in side if port not in cube]
        levels = {**held, **{port: cube[port] for port in side if port in cube}}
        kept = None
        if holding(cube):
            # the latches are written with the hold released and the pin at the bench's first level, then
            # the hold is set before the latched inputs move to their own levels, as the deck's preamble does
            first = {**levels, hold.port: 1 - hold.level, pin: 0}
            first_unknown = list(free)
            for port in latched:
                before = cube.get(hold.before(port))
                first.pop(port, None)
                if before is None:
                    first_unknown.append(port)
                else:
                    first[port] = before
                    if port in first_unknown:
                        first_unknown.remove(port)
            _, kept = run(first, first_unknown, None)
            _, kept = run({**first, hold.port: hold.level}, first_unknown, kept)
        # where the cell itself holds the pin, in every combination of the cube, there is nothing to split
        alone, _ = run(levels, free, {node: level for node, level in (kept or {}).items() if node not in own})
        if alone[pin] in (0, 1):
            return ("driven", alone[pin]), set()

        # the pin goes low, high and low again, so a latch the pin itself opens keeps what it saw
        _, kept = run({**levels, pin: 0}, free, kept)
        high_classes, low_classes = {}, {}
        high, kept = run({**levels, pin: 1}, free, kept, high_classes)
        low, _ = run({**levels, pin: 0}, free, kept, low_classes)
        states = [tuple(classed(low, low_classes, node) for node in nodes),
                  tuple(classed(high, high_classes, node) for node in nodes)]
        undecided = {node for node in nodes if low[node] is None or high[node] is None}
        return (None if undecided else tuple(states)), undecided

    known = {}

    def looked_up(cube):
        name = tuple(sorted(cube.items()))
        if name not in known:
            known[name] = key(cube)
        return known[name]

    def helps(cube, name, undecided):
        """A split that decides a child or leaves one with fewer undecided nodes is worth taking."""
        for level in (0, 1):
            found, left = looked_up({**cube, name: level})
            if found is not None or len(left) < len(undecided):
                return True
        return False

    # breadth first, so that a budget spent leaves cubes of like size all over the space
    leaves = []
    stack = deque([({}, 0)])
    while stack:
        cube, stuck = stack.popleft()
        found, undecided = looked_up(cube)
        name = None
        if found is not None:
            leaves.append(Leaf(cube, found))
        elif budget is not None and evaluations[0] >= budget:
            # out of evaluations: what is still undecided runs as one a cube
            leaves.append(Leaf(cube, None))
        else:
            # only an input that can reach an undecided node is worth splitting, in the given order, one that
            # helps a child first; a cube split STUCK times running with no help runs as one, undecided
            reaching = support.of(undecided)
            ranked = [name for name in variables(cube) if name.removesuffix(HOLD_MARK) in reaching]
            name = next((candidate for candidate in ranked[:TRIES] if helps(cube, candidate, undecided)), None)
            if name is not None:
                stuck = 0
            elif ranked and stuck < STUCK:
                name, stuck = ranked[0], stuck + 1
            else:
                leaves.append(Leaf(cube, None))
        if len(leaves) > limit:
            raise GraphError(f"{circuit.top}: pin {pin} splits into more than {limit} cubes")
        if name is not None:
            stack += [({**cube, name: 0}, stuck), ({**cube, name: 1}, stuck)]

    groups = {}
    alone = []
    for leaf in leaves:
        if leaf.key is None:
            alone.append(([leaf.cube], False))
        else:
            groups.setdefault(leaf.key, []).append(leaf.cube)
    return [(cubes, True) for cubes in groups.values()] + alone, evaluations[0]
