from collections import defaultdict

from .graph import GraphError, TRANSISTORS, channel, checked_pin, checked_rails, components, region

CHARGE, WEAK, STRONG = 1, 2, 3
ON, MAYBE, OFF = "on", "maybe", "off"

# rounds per component before a loop that keeps changing is given up
ROUNDS_PER_COMPONENT = 4


def checked_levels(circuit, what, levels):
    for node, level in levels.items():
        if isinstance(level, bool) or level not in (0, 1):
            raise GraphError(f"{circuit.top}: {what} {node} is given level {level!r}, not 0 or 1")


def checked_inputs(circuit, rails, levels, stored, weak):
    checked_rails(circuit, rails)
    transistors = {device.name for device in circuit.devices if device.kind in TRANSISTORS}
    unknown = sorted(set(weak) - transistors)
    if unknown:
        raise GraphError(f"{circuit.top}: {', '.join(unknown)} given as weak, not a transistor of the cell")
    checked_levels(circuit, "rail", rails)
    checked_levels(circuit, "input", levels)
    checked_levels(circuit, "stored node", stored)
    for port in levels:
        if port not in circuit.ports:
            raise GraphError(f"{circuit.top}: input {port} is not a port")
        if port in rails:
            raise GraphError(f"{circuit.top}: input {port} is a rail")
    nodes = set(circuit.nodes())
    for node in stored:
        if node not in nodes:
            raise GraphError(f"{circuit.top}: stored node {node} is not a node of the cell")
        if node in rails or node in levels:
            raise GraphError(f"{circuit.top}: stored node {node} is a rail or an input")


def conduction(device, values):
    if device.kind == "resistor":
        return ON
    gate = values[device.terminals["g"]]
    if gate is None:
        return MAYBE
    return ON if gate == (1 if device.kind == "nfet" else 0) else OFF


def passed(kind, level, strength):
    """Strength of a level after one device; a transistor passes the level it does not pull to weakly."""
    if kind == "weak" or (kind == "nfet" and level == 1) or (kind == "pfet" and level == 0):
        return min(strength, WEAK)
    return strength


class Network:
    def __init__(self, circuit, fixed, weak):
        self.fixed = fixed
        self.weak = weak
        self.groups = [sorted(group) for group in components(circuit, fixed)]
        self.home = {node: index for index, group in enumerate(self.groups) for node in group}
        self.members = defaultdict(list)
        self.fanout = defaultdict(set)
        for device in circuit.devices:
            ends = channel(device)
            if not ends or all(end in fixed for end in ends):
                continue
            index = self.home[next(end for end in ends if end not in fixed)]
            self.members[index].append(device)
            if device.kind in TRANSISTORS and device.terminals["g"] not in fixed:
                self.fanout[device.terminals["g"]].add(index)

    def drive(self, index, values, stored, level, usable):
        """Strongest drive of level reaching each node of a component over devices in the usable states."""
        best = {node: CHARGE if stored.get(node) == level else 0 for node in self.groups[index]}
        edges = [("weak" if device.name in self.weak else device.kind, *channel(device))
                 for device in self.members[index]
                 if conduction(device, values) in usable]
        changed = True
        while changed:
            changed = False
            for kind, first, second in edges:
                for source, target in ((first, second), (second, first)):
                    if target in self.fixed:
                        continue
                    if source in self.fixed:
                        strength = STRONG if self.fixed[source] == level else 0
                    else:
                        strength = best[source]
                    strength = passed(kind, level, strength)
                    if strength > best[target]:
                        best[target] = strength
                        changed = True
        return best

    def settle_component(self, index, values, stored):
        sure = [self.drive(index, values, stored, level, (ON,)) for level in (0, 1)]
        maybe = [self.drive(index, values, stored, level, (ON, MAYBE)) for level in (0, 1)]
        result = {}
        for node in self.groups[index]:
            if sure[1][node] > maybe[0][node]:
                result[node] = 1
            elif sure[0][node] > maybe[1][node]:
                result[node] = 0
            else:
                result[node] = None
        return result

    def settle(self, values, stored, clamped, limit):
        """Rounds over the components that saw a gate change; the nodes still changing after limit rounds."""
        pending = set(range(len(self.groups)))
        for _ in range(limit):
            if not pending:
                return set()
            changed = set()
            for index in sorted(pending):
                if all(node in clamped for node in self.groups[index]):
                    continue
                for node, level in self.settle_component(index, values, stored).items():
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


def evaluate(circuit, rails, levels, stored=None, weak=frozenset()):
    """Logic level of every node (0, 1, or None where undecided) with rails and inputs held."""
    stored = dict(stored or {})
    checked_inputs(circuit, rails, levels, stored, weak)
    fixed = {**rails, **levels}
    network = Network(circuit, fixed, frozenset(weak))
    values = {node: fixed.get(node, stored.get(node)) for node in circuit.nodes()}
    limit = ROUNDS_PER_COMPONENT * len(network.groups) + 2

    # latch nodes are held at their stored levels until the rest has settled, so that a loop
    # closed through them starts from a known state instead of staying undecided
    network.settle(values, stored, set(stored), limit)
    restless = network.settle(values, stored, set(), limit)
    for node in network.downstream(restless):
        values[node] = None
    return values


def gray_code(side):
    for step in range(2 ** len(side)):
        code = step ^ (step >> 1)
        yield {port: (code >> place) & 1 for place, port in enumerate(side)}


def state_groups(circuit, rails, pin, side, held, stored=None, weak=frozenset()):
    """Combinations of the side inputs grouped by the levels they leave in the pin's region."""
    checked_rails(circuit, rails)
    checked_pin(circuit, rails, pin)
    if len(set(side)) != len(side):
        raise GraphError(f"{circuit.top}: a side input is listed twice in {', '.join(side)}")
    for port in side:
        if port == pin or port in held:
            raise GraphError(f"{circuit.top}: side input {port} is also the pin or held")
    if pin in held:
        raise GraphError(f"{circuit.top}: pin {pin} is held")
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
