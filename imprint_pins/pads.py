import tomllib
from multiprocessing import Pool
from dataclasses import dataclass, field
from importlib import resources

from .corners import read_cell_pins
from .graph import GraphError, alias_groups, components, side_inputs
from .known import KnownError, declarations
from .operating import OPERATING_POINTS, Decider, OperatingError, Session, source_name
from .states import CellView, ProbePlan, StateError, bits, gray, parse_state, state_name
from .switchlevel import HOLD_MARK, Hold, cube_groups, evaluate_steps

DIRECTIONS = ("input", "inout", "output")
TABLE_KEYS = {"held", "open", "modes", "resistive", "unreachable", "order", "depth", "hold", "drive_modes",
              "budget", "known_resistor", "operating_points"}
SAMPLES = ("every", "held", "listed")
NOT_IN_PIN_SET = "not in this run's pin set"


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
    order: list = field(default_factory=list)
    depth: int | None = None
    hold: Hold | None = None
    drive_modes: dict = field(default_factory=dict)
    budget: int | None = None
    known: list = field(default_factory=list)
    operating_points: int = OPERATING_POINTS

    @property
    def grouped(self):
        """Pins of this pad run one state per switch-level group rather than every combination."""
        return self.depth is not None


@dataclass
class PadPlan:
    """The probes of one pad, and every combination left out with its reason.

    weights gives the combinations that each measured (pin, state) stands for. members gives, for each grouped
    pin, every measured group as (state, combinations, cubes, first levels and stored levels), and context the
    pin's side inputs, held levels and the levels of the inputs outside its side, from which a second member is
    found after the first run.
    """
    rows: list
    listed: list = field(default_factory=list)
    side: dict = field(default_factory=dict)
    aliases: list = field(default_factory=list)
    groups: dict = field(default_factory=dict)
    sampled: list = field(default_factory=list)
    evaluations: int = 0
    combinations: dict = field(default_factory=dict)
    weights: dict = field(default_factory=dict)
    members: dict = field(default_factory=dict)
    context: dict = field(default_factory=dict)
    checks: list | tuple | None = None
    hold: Hold | None = None
    known: list = field(default_factory=list)
    conditions: list = field(default_factory=list)
    held: dict = field(default_factory=dict)
    operating: dict = field(default_factory=dict)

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
    order = entry.get("order", [])
    if not isinstance(order, list) or not all(isinstance(port, str) for port in order):
        raise PadError(f"{where}: order is not a list of pin names")
    depth = entry.get("depth")
    if depth is not None and (isinstance(depth, bool) or not isinstance(depth, int) or depth < 0):
        raise PadError(f"{where}: depth {depth!r} is not a whole number of stages")
    hold = entry.get("hold")
    if hold is not None:
        if not isinstance(hold, dict) or set(hold) != {"port", "level", "latched"}:
            raise PadError(f"{where}: hold must give port, level and latched")
        latched = hold["latched"]
        if not isinstance(latched, list) or not all(isinstance(port, str) for port in latched):
            raise PadError(f"{where}: hold latched is not a list of pin names")
        hold = Hold(hold["port"], level(hold["level"], f"{where}: hold level"), tuple(latched))
    drive_modes = entry.get("drive_modes", {})
    if not isinstance(drive_modes, dict) or not all(isinstance(text, str) for text in drive_modes.values()):
        raise PadError(f"{where}: drive_modes is not a table of texts")
    resistive = rules(entry.get("resistive", []), f"{where}: resistive", True)
    unreachable = rules(entry.get("unreachable", []), f"{where}: unreachable", False)
    if depth is not None and any(rule.when for rule in resistive + unreachable):
        raise PadError(f"{where}: a rule with levels can't be applied to switch-level groups, which set a depth")
    budget = entry.get("budget")
    if budget is not None and (isinstance(budget, bool) or not isinstance(budget, int) or budget < 1):
        raise PadError(f"{where}: budget {budget!r} is not a whole number of evaluations")
    points = entry.get("operating_points", OPERATING_POINTS)
    if isinstance(points, bool) or not isinstance(points, int) or points < 0:
        raise PadError(f"{where}: operating_points {points!r} is not a whole number of combinations")
    try:
        known = declarations(entry.get("known_resistor", []), where)
    except KnownError as error:
        raise PadError(str(error)) from None
    both = [item.pin for item in known if any(rule.pin == item.pin and not rule.when for rule in resistive)]
    if both:
        raise PadError(f"{where}: {both[0]} has a known resistor and is resistive in every state")
    return ModeTable(name, held, list(opened), dict(entry.get("modes", {})), resistive, unreachable,
                     list(order), depth, hold, dict(drive_modes), budget, known, points)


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
    named = list(table.held) + table.open + [rule.pin for rule in table.resistive] + [item.pin for item in table.known]
    named += [port.removesuffix(HOLD_MARK) for port in table.order]
    if table.hold is not None:
        named += [table.hold.port, *table.hold.latched]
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


def cube_text(cube):
    return " ".join(f"{port}={level}" for port, level in cube.items()) or "any combination"


def representative(cube, side, held, hold, pin=None):
    """Levels of one combination of a cube: each input the cube leaves free at its held level, else 0.

    Under hold, a pin that is latched itself is driven to its own level from before the hold (0 unless
    the cube sets it) while the preamble writes the latches.
    """
    levels = {port: cube.get(port, held.get(port, 0)) for port in side}
    stored, preamble = {}, []
    if hold is not None and hold.port not in side and held.get(hold.port) == hold.level:
        raise PadError(f"{hold.port} is held at its holding level, so no preamble can write the latches")
    if hold is not None and levels.get(hold.port, held.get(hold.port)) == hold.level:
        before = {port: cube.get(port + HOLD_MARK, held.get(port, 0))
                  for port in hold.latched if port in side or port == pin}
        if before:
            stored = {port + HOLD_MARK: level for port, level in before.items()}
            preamble = [{**levels, hold.port: 1 - hold.level, **before}, {**levels, **before}]
    return levels, stored, preamble


def own_channel(circuit, rails, pin):
    return next(group for group in components(circuit, rails) if pin in group)


def driven(circuit, rails, pin, levels, preamble, own=None):
    """The level the pad itself puts on the pin with the pin left open, after the preamble, or None."""
    # the pin keeps the level a preamble drives it to while the latches are written, and is open after;
    # charge left on the pin's own channel by an earlier step does not hold it
    steps = preamble + [{port: level for port, level in levels.items() if port != pin}]
    own = own if own is not None else own_channel(circuit, rails, pin)
    value = evaluate_steps(circuit, rails, steps, sized=True, loose=own)[pin]
    return value if value in (0, 1) else None


def pin_groups(task):
    """Switch-level groups of one pin, for a pool worker."""
    circuit, rails, pin, side, rest, order, depth, hold, budget, domains = task
    try:
        return cube_groups(circuit, rails, pin, side, rest, order=order, depth=depth, hold=hold, budget=budget,
                           domains=domains)
    except GraphError as error:
        return error


@dataclass
class Tally:
    """Cubes of one pin by what decided them, and what its operating points cost."""
    switch: int = 0
    decided: int = 0
    driven: int = 0
    undecided: int = 0
    points: int = 0
    analyses: int = 0
    seconds: float = 0.0


@dataclass
class Operated:
    """A pin's undecided cubes after its operating points: groups by their key, driven cubes with the level
    and the cubes still undecided, and what each measured combination was found to be."""
    groups: list
    driven: list
    undecided: list
    known: dict
    tally: Tally


def split_on_hold(cubes, side, hold):
    """Cubes that leave the hold free, split into one under hold and one out of it, since the operating
    points never flip the hold."""
    if hold is None or hold.port not in side:
        return list(cubes)
    return [piece for cube in cubes
            for piece in ([cube] if hold.port in cube else [{**cube, hold.port: 0}, {**cube, hold.port: 1}])]


def merged(outcomes):
    """Decided cubes grouped by the key their operating points gave, driven cubes by level, and the rest."""
    keyed, driven, undecided = {}, {}, []
    for outcome in outcomes:
        for cube, found in outcome.decided:
            keyed.setdefault(found, []).append(cube)
        for cube, level in outcome.driven:
            driven.setdefault(level, []).append(cube)
        undecided += outcome.undecided
    return list(keyed.values()), sorted(driven.items()), undecided


def pin_operating(task):
    """Operating points on one pin's undecided cubes in one ngspice session, for a pool worker."""
    bench, circuit, rails, pin, side, held, hold, depth, limit, cubes = task
    rest = {port: level for port, level in held.items() if port not in side and port != pin}
    try:
        with Session(bench, pin, side + list(rest), hold=hold, name=f"pin_{source_name(pin)}") as session:
            decider = Decider(session, circuit, rails, pin, side, rest, hold, depth, limit,
                              lambda cube: representative(cube, side, held, hold, pin))
            outcomes = [decider.decide(cube) for cube in split_on_hold(cubes, side, hold)]
    except (OperatingError, GraphError, PadError) as error:
        return error
    groups, driven, undecided = merged(outcomes)
    tally = Tally(decided=sum(len(members) for members in groups), driven=sum(len(cubes) for _, cubes in driven),
                  undecided=len(undecided), points=decider.spent(), analyses=session.count,
                  seconds=session.seconds)
    return Operated(groups, driven, undecided, dict(decider.known), tally)


def combination_count(cube, side, hold, pin=None):
    """Combinations of side inputs and, under hold, of the latched levels from before it, that a cube stands for.

    A latched pin's own level from before the hold counts as a latched level.
    """
    if hold is None or hold.port not in side or cube.get(hold.port) == 1 - hold.level:
        return 2 ** sum(port not in cube for port in side)
    before = 2 ** sum(port + HOLD_MARK not in cube for port in hold.latched if port in side or port == pin)
    free = 2 ** sum(port not in cube for port in side if port != hold.port)
    if hold.port in cube:
        return free * before

    # a cube that leaves the hold free stands for its combinations out of hold and, under it, for each
    # latched level from before
    return free * (1 + before)


def other_members(members, side, held, hold, pin=None):
    """Further combinations of a group, in turn: the other cubes' samples, then the first cube's with one free
    input flipped."""
    for cube in members[1:]:
        yield representative(cube, side, held, hold, pin)
    levels, stored, preamble = representative(members[0], side, held, hold, pin)
    for port in side:
        if port not in members[0] and (hold is None or port != hold.port):
            flipped = {**levels, port: 1 - levels[port]}
            steps = preamble
            if preamble and port not in hold.latched:
                steps = [{**step, port: flipped[port]} for step in preamble]
            yield flipped, stored, steps


def second_member(members, side, held, hold, first, undriven, pin=None):
    """Another combination of a group, not the first and one the pad does not drive, or None."""
    for levels, stored, preamble in other_members(members, side, held, hold, pin):
        if (levels, stored) != first and undriven(levels, stored, preamble):
            return levels, stored, preamble
    return None


def grouped_rows(plan, view, table, circuit, rails, pin, side, held, sample, grouping, operating=None):
    """One probe a group of the pin, from the switch level or from operating points, the groups where the pad
    drives the pin listed."""
    if sample == "held" or pin not in grouping:
        levels = {port: held.get(port, 0) for port in side}
        rest = {port: level for port, level in held.items() if port not in side and port != pin}
        plan.rows.append(ProbePlan(pin, levels, held=rest))
        plan.groups[pin] = [(state_name(levels), [cube_text(levels)], "")]
        plan.weights[pin, state_name(levels)] = 1
        if sample != "held":
            plan.members[pin] = [(state_name(levels), 1, [dict(levels)], (levels, {}))]
            plan.context[pin] = (side, held, rest)
        if sample != "held":
            plan.sampled.append(f"{pin} measured at the held levels only")
        return
    rest = {port: level for port, level in held.items() if port not in side and port != pin}

    found = grouping[pin]
    if isinstance(found, GraphError):
        raise PadError(f"{view.name} {pin}: {found}") from found
    switch, count = found
    plan.evaluations += count
    operated = (operating or {}).get(pin)
    known = operated.known if operated is not None else {}
    own = own_channel(circuit, rails, pin)

    # what the operating points found at a combination stands before the switch level
    def holds(levels, stored, preamble):
        measured = known.get(state_name({**levels, **stored}))
        if measured is not None:
            return measured[1] if measured[0] == "driven" else None
        return driven(circuit, rails, pin, {**rest, **levels}, [{**rest, **step} for step in preamble], own)

    groups = [(members, True) for members, decided in switch if decided]
    if operated is None:
        groups += [(members, False) for members, decided in switch if not decided]
    else:
        groups += [(members, True) for members in operated.groups]
        groups += [([cube], False) for cube in operated.undecided]
        operated.tally.switch = sum(len(members) for members, decided in switch if decided)
        plan.operating[pin] = operated.tally
    entries = []
    measured = []
    hold = table.hold
    for members, decided in groups:
        # a cube out of hold needs no preamble, and one that fixes fewer inputs sits nearer the held levels
        first = min(members, key=lambda cube: (hold is not None and cube.get(hold.port) == hold.level, len(cube)))
        members = [first] + [cube for cube in members if cube is not first]
        levels, stored, preamble = representative(members[0], side, held, table.hold, pin)
        combinations = sum(combination_count(cube, side, hold, pin) for cube in members)
        level = holds(levels, stored, preamble)
        if level is not None and not decided:
            # an undecided cube may hold combinations that are not driven; one of them stands in as its sample
            trial = second_member(members[:1], side, held, hold, (levels, stored),
                                  lambda levels, stored, preamble: holds(levels, stored, preamble) is None, pin)
            if trial is not None:
                (levels, stored, preamble), level = trial, None
        state = state_name({**levels, **stored})
        if level is not None and decided:
            plan.listed.append((pin, state, f"driven: the pad holds {pin} at {level} in this group of "
                                            f"{len(members)} cubes, so there is nothing to measure"))
            entries.append((state, [cube_text(cube) for cube in members], "driven by the pad"))
            continue
        if level is not None:
            # undecided, and its one sample is driven: the cube's other combinations go unmeasured
            plan.listed.append((pin, state, f"driven at this combination, which stands for {combinations} "
                                            "undecided combinations, so none of them is measured"))
            plan.sampled.append(f"{pin}: {combinations} undecided combinations not measured, their sample being "
                                "driven")
            entries.append((state, [cube_text(cube) for cube in members], "driven by the pad at its sample"))
            continue
        alone = ""
        where = "at switch level" if operated is None else f"after {operated.tally.points} operating points"
        if not decided and combinations == 1:
            alone = f"undecided {where}, so this combination runs alone"
        elif not decided and operated is None:
            alone = (f"undecided {where} with no input left that helps, so one run stands for its "
                     f"{combinations} combinations")
            plan.sampled.append(f"{pin}: one run stands for {combinations} undecided combinations")
        elif not decided:
            alone = f"undecided {where}, so one run stands for its {combinations} combinations"
            plan.sampled.append(f"{pin}: one run stands for {combinations} combinations undecided {where}")
        plan.rows.append(ProbePlan(pin, levels, stored=stored, preamble=preamble, held=dict(rest)))
        entries.append((state, [cube_text(cube) for cube in members], alone))
        plan.weights[pin, state] = combinations
        measured.append((state, combinations, members, (levels, stored)))

    # cubes the operating points find driven at their sample and with each free input flipped in turn
    for level, cubes in (operated.driven if operated is not None else []):
        levels, stored, _ = representative(cubes[0], side, held, hold, pin)
        state = state_name({**levels, **stored})
        combinations = sum(combination_count(cube, side, hold, pin) for cube in cubes)
        which = f"these {combinations} combinations" if combinations > 1 else "this combination"
        plan.listed.append((pin, state, f"driven: its operating points find the pad holding {pin} at {level} in "
                                        f"{which}, so there is nothing to measure"))
        entries.append((state, [cube_text(cube) for cube in cubes], "driven by the pad in its operating points"))
    plan.groups[pin] = entries
    plan.combinations[pin] = sum(combination_count(cube, side, hold, pin) for members, _ in switch
                                 for cube in members)
    plan.members[pin] = measured
    plan.context[pin] = (side, held, rest)


def member_rows(plan, circuit, rails, picks):
    """A probe of a second member of each picked group, and the picks with that member's state or None.

    picks maps (pin, state) of a measured group to why it is checked; the second member is the first of the
    group's other combinations that the pad does not drive.
    """
    rows, found = [], []
    for (pin, state), why in picks.items():
        if pin not in plan.members:
            raise PadError(f"{pin} has no switch-level groups in this plan, so no member of it can be checked")
        group = next((entry for entry in plan.members[pin] if entry[0] == state), None)
        if group is None:
            raise PadError(f"{pin} has no measured group at state {state}")
        _, count, members, first = group
        side, held, rest = plan.context[pin]
        other = None
        if count > 1:
            def undriven(levels, stored, preamble, pin=pin, rest=rest):
                return driven(circuit, rails, pin, {**rest, **levels},
                              [{**rest, **step} for step in preamble]) is None

            other = second_member(members, side, held, plan.hold, first, undriven, pin)
        if other is not None:
            levels, stored, preamble = other
            rows.append(ProbePlan(pin, levels, stored=stored, preamble=preamble, held=dict(rest)))
            other = state_name({**levels, **stored})
        found.append((pin, state, count, why, other))
    return rows, found


def listed_rows(plan, view, table, circuit, rails, pin, side, held, names):
    """One probe a state named in the configuration, each checked to be a state of the pin that the pad does not
    drive."""
    rest = {port: level for port, level in held.items() if port not in side and port != pin}
    entries = []
    for name in names:
        where = f"{view.name} {pin} state {name}"
        try:
            cube = parse_state(name)
        except StateError as error:
            raise PadError(f"{view.name} {pin}: {error}") from None
        missing = [port for port in side if port not in cube]
        extra = [port for port in cube if port.removesuffix(HOLD_MARK) not in side and port != pin + HOLD_MARK]
        if missing or extra:
            raise PadError(f"{where}: " + (f"side input {missing[0]} has no level" if missing
                                           else f"{extra[0]} is not a side input of {pin}"))
        levels, stored, preamble = representative(cube, side, held, table.hold, pin)
        if state_name({**levels, **stored}) != name:
            raise PadError(f"{where}: the plan reads it as {state_name({**levels, **stored})}")
        level = driven(circuit, rails, pin, {**rest, **levels}, [{**rest, **step} for step in preamble])
        if level is not None:
            raise PadError(f"{where}: the pad holds {pin} at {level} there, so there is nothing to measure")
        plan.rows.append(ProbePlan(pin, levels, stored=stored, preamble=preamble, held=dict(rest)))
        plan.weights[pin, name] = 1
        entries.append((name, [cube_text(cube)], "listed in the configuration"))
    plan.groups[pin] = entries
    plan.sampled.append(f"{pin} measured at {len(names)} listed states only")


def pad_plan(view, table, circuit, rails, pins=None, sample="every", workers=1, states=None, domains=None,
             operating=None):
    """Probes of every measured pin over every combination of its side inputs.

    The members of an alias group other than the one driven are left open, both when the group
    holds the measured pin and when it is a side input, so no source faces another through the
    group's resistors. A pad whose table sets a depth runs one state per switch-level group; with
    sample "held" each pin runs at the held levels only, and the pad is marked as sampled. Rails
    are a dict of each rail's level where the pad is grouped, and domains the supply voltage of each
    rail and input, which sets a node's voltage class in the groups' key. Where operating gives the
    pad's bench (a function that makes it), the cubes the switch level leaves undecided are split
    further by operating points, one ngspice session a pin.
    """
    if sample not in SAMPLES:
        raise PadError(f"{view.name}: sample {sample!r} is not one of {', '.join(SAMPLES)}")
    if (sample == "listed") != bool(states):
        raise PadError(f"{view.name}: a sample of listed states needs its states, and only it takes them")
    if states:
        pins = list(states)
    unknown = sorted(set(pins or []) - set(view.inputs))
    if unknown:
        raise PadError(f"{view.name}: {unknown[0]} is given as a pin to measure, not an input of the pad")
    groups = alias_groups(circuit, rails)
    partner = {}
    for group in groups:
        members = [port for port, _ in group]
        for port in members:
            partner[port] = members
    check_table(view, table, circuit.ports, partner)
    plan = PadPlan([], aliases=groups, hold=table.hold if table.grouped else None, held=dict(table.held))
    wired = {node for device in circuit.devices for node in device.terminals.values()}
    skipped, deferred = [], []
    channels = components(circuit, rails)
    for pin in view.inputs:
        if pins is not None and pin not in pins:
            plan.listed.append((pin, "-", NOT_IN_PIN_SET))
            skipped.append(pin)
            continue
        if pin not in wired:
            plan.listed.append((pin, "-", "not measured: joined to no device in the netlist"))
            continue
        whole = [rule for rule in table.resistive if rule.pin == pin and not rule.when]
        if whole:
            plan.listed.append((pin, "-", f"resistive: {whole[0].reason}"))
            continue
        # ports on the pin's own channel, through resistors or switches, swing with it and are left open
        neighbours = next((group for group in channels if pin in group), {pin}) & set(view.inputs)
        quiet = set(partner.get(pin, [pin])) | set(table.open) | neighbours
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
        if table.grouped:
            deferred.append((pin, side, {**held, **{port: table.held[port] for port in side if port in table.held}}))
            continue
        if sample != "every":
            raise PadError(f"{view.name}: sample {sample} needs a pad mode table with a depth")
        for code in gray(len(side)):
            levels = bits(side, code)
            seen = {**held, **levels}
            rule = next((rule for rule in table.resistive + table.unreachable if rule.matches(pin, seen)), None)
            if rule is not None:
                kind = "resistive" if rule in table.resistive else "unreachable"
                plan.listed.append((pin, state_name(levels), f"{kind}: {rule.reason}"))
                continue
            plan.rows.append(ProbePlan(pin, levels, held=dict(held)))
            plan.weights[pin, state_name(levels)] = 1
    grouping, operated = {}, {}
    if deferred and sample == "every":
        tasks = []
        for pin, side, held in deferred:
            rest = {port: level for port, level in held.items() if port not in side and port != pin}
            order = [name for name in table.order if name.removesuffix(HOLD_MARK) in side or name == pin + HOLD_MARK]
            tasks.append((circuit, rails, pin, side, rest, order, table.depth, table.hold, table.budget, domains))
        with Pool(max(1, min(workers, len(tasks)))) as pool:
            for (pin, _, _), found in zip(deferred, pool.map(pin_groups, tasks, chunksize=1)):
                grouping[pin] = found
            undecided = {pin: [members[0] for members, decided in found[0] if not decided]
                         for pin, found in grouping.items() if not isinstance(found, GraphError)}
            wanted = [(pin, side, held) for pin, side, held in deferred if undecided.get(pin)]
            if operating is not None and wanted:
                bench = operating()
                tasks = [(bench, circuit, rails, pin, side, held, table.hold, table.depth, table.operating_points,
                          undecided[pin]) for pin, side, held in wanted]
                for (pin, _, _), found in zip(wanted, pool.map(pin_operating, tasks, chunksize=1)):
                    if isinstance(found, Exception):
                        raise PadError(f"{view.name} {pin}: operating points failed: {found}") from found
                    operated[pin] = found
    for pin, side, held in deferred:
        if sample == "listed":
            listed_rows(plan, view, table, circuit, rails, pin, side, held, states[pin])
            continue
        grouped_rows(plan, view, table, circuit, rails, pin, side, held, sample, grouping, operated)
    if skipped:
        plan.sampled.append(f"{len(skipped)} of {len(view.inputs)} inputs {NOT_IN_PIN_SET}")
    if sample == "held":
        plan.sampled.append(f"{', '.join(pin for pin in view.inputs if pin in plan.side)} measured at the held "
                            "levels only")
    if not plan.rows:
        raise PadError(f"{view.name}: no pin has a combination left to measure")
    measured = {row.pin for row in plan.rows}
    plan.conditions = [(rule.pin, dict(rule.when), rule.reason) for rule in table.resistive
                       if rule.when and rule.pin in measured]
    return plan
