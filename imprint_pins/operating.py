import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .netlists import esd_model_copy, section_library, write_pad_copy
from .rawfile import RawError, read_raw
from .states import state_name
from .switchlevel import HOLD_MARK, Support, near_nodes

# combinations a pin may measure by operating points (two, or one transient under hold, each) on its
# undecided cubes, where the pad mode table gives no count
OPERATING_POINTS = 400

# the pad drives the pin where, held at the other level, the pin takes more current than a resistor of
# PROBE_OHMS would: far above the pad's own pulls (5 kohm) and far below its leakage
PROBE_OHMS = 1e5
PIN_OHMS = 1.0

# latches under hold are written by a short transient in the deck preamble's order: the hold at the
# first step, the latched inputs at the second, the pin low until the third and high until the stop
STEP = 2e-9
RAMP = 2e-10
LOW_READ = 4 * STEP
HIGH_READ = 6 * STEP

INSTANCE = "x1"
CURRENT = "pin current"
REFERENCE_OHMS = 1e9
ERRORS = re.compile(r"\berror\b|no convergence|singular matrix|timestep too small|aborted", re.IGNORECASE)


class OperatingError(Exception):
    pass


def spice_node(node, global_nets=()):
    """The name ngspice gives a node of the flattened pad inside the deck's instance."""
    if node.lower() in global_nets:
        return node.lower()
    return f"{INSTANCE}.{node.replace('/', '.').lower()}"


@dataclass(frozen=True)
class Levels:
    """Voltages a node can sit at: each rail, each rail passed through an nfet, and ground through a pfet."""
    rails: tuple
    passed_high: dict
    passed_low: float

    def candidates(self):
        found = [(volts, ("full", volts)) for volts in self.rails]
        found += [(volts, ("passed", rail)) for rail, volts in self.passed_high.items()]
        found.append((self.passed_low, ("passed", 0.0)))
        return found


def level_class(volts, levels):
    """Class of a node voltage: the nearest level, or between where it lies more than half the least drop
    through a device from each.

    Levels closer than that margin to each other (a pfet passing ground can land near an nfet passing
    1.8 V) form one class, so a node between them does not change class on a few millivolts.
    """
    drops = [rail - volts for rail, volts in levels.passed_high.items()] + [levels.passed_low]
    margin = min(drops) / 2
    classes = []
    for volts_at, kind in sorted(levels.candidates()):
        if classes and volts_at - classes[-1][0][-1] < margin:
            classes[-1][0].append(volts_at)
            classes[-1][1].append(kind)
        else:
            classes.append(([volts_at], [kind]))
    distance, kinds = min((min(abs(volts - at) for at in ats), kinds) for ats, kinds in classes)
    if distance > margin:
        return ("between", None)
    return kinds[0] if len(kinds) == 1 else tuple(sorted(kinds))


@dataclass
class Bench:
    """A pad's netlist copy, the corner's models and supplies, and how its operating points are run."""
    folder: Path
    cell: str
    ports: list
    supplies: dict
    related: dict
    options: str
    temperature: float
    section: str
    models: str = "models.lib"
    netlist: str = "cell.spice"
    reference: tuple = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", 1.0, 0.5)
    global_nets: tuple = ()


def pad_bench(folder, models, section, source, cell, supplies_of, **settings):
    """Netlist copy, ESD model copy and the corner's models in a folder of their own, as a pad job gets them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    model_copy = esd_model_copy(models, section, folder / "esd_model.spice")
    ports = write_pad_copy(source, cell, folder / "cell.spice", model_copy=model_copy)
    section_library(models, section, folder / "models.lib")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    supplies = supplies_of(ports)
    return Bench(folder, cell, ports, supplies, section=section, **settings)


def source_name(port):
    return re.sub(r"[^a-z0-9]", "_", port.lower())


class Session:
    """One ngspice process with a pad's deck loaded once; inputs are altered and the analyses repeated.

    Each input port is the blend of a source before and one after, switched by a step (the hold port
    at the first, the latched ports at the second), so an operating point sees the levels after and a
    transient walks from the levels before to them.
    """

    def __init__(self, bench, pin, inputs, hold=None, name="operating"):
        self.bench = bench
        self.pin = pin
        self.inputs = list(inputs)
        self.hold = hold
        self.count = 0
        self.seconds = 0.0
        self.folder = Path(bench.folder) / name
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text((Path(bench.folder) / ".spiceinit").read_text()
                                                if (Path(bench.folder) / ".spiceinit").exists() else "")
        self.high = {port: self.rail(port) for port in self.inputs + [pin]}
        self.current = {}
        self.process = None
        self.marker = 0
        (self.folder / "deck.sp").write_text(self.deck())

    def rail(self, port):
        power, ground = self.bench.related[port]
        return self.bench.supplies[power] - self.bench.supplies[ground]

    def phase(self, port):
        if self.hold is None:
            return None
        if port == self.hold.port:
            return "p1"
        if port in self.hold.latched:
            return "p2"
        return None

    def deck(self):
        bench = self.bench
        nodes = []
        self.outer = {}
        lines = [f"* imprint-pins operating points: {bench.cell} {self.pin}",
                 f'.lib "{Path(bench.folder).resolve() / bench.models}" {bench.section}',
                 f'.include "{Path(bench.folder).resolve() / bench.netlist}"',
                 f".temp {bench.temperature:g}", f".options {bench.options}", ""]
        for port, volts in sorted(bench.supplies.items()):
            lines.append(f"v_{source_name(port)} s_{source_name(port)} 0 {volts:g}")
        for port in bench.ports:
            name = source_name(port)
            if port == self.pin:
                nodes.append("pin")
            elif port in bench.supplies:
                nodes.append(f"s_{name}")
            elif port in self.inputs:
                nodes.append(f"in_{name}")
                phase = self.phase(port)
                if phase is None:
                    lines.append(f"va_{name} in_{name} 0 dc 0")
                else:
                    lines += [f"va_{name} a_{name} 0 dc 0", f"vb_{name} b_{name} 0 dc 0",
                              f"b_{name} in_{name} 0 v = v(a_{name}) + (v(b_{name}) - v(a_{name})) * v({phase})"]
            else:
                nodes.append(f"open_{name}")
            self.outer[port] = nodes[-1]
        high = self.high[self.pin]
        lines += [f"vp1 p1 0 dc 1 pwl(0 0 {STEP:g} 0 {STEP + RAMP:g} 1)",
                  f"vp2 p2 0 dc 1 pwl(0 0 {2 * STEP:g} 0 {2 * STEP + RAMP:g} 1)",
                  f"vpin pin_source 0 dc 0 pwl(0 0 {LOW_READ:g} 0 {LOW_READ + RAMP:g} {high:g})",
                  f"rpin pin_source pin {PIN_OHMS:g}",
                  f"{INSTANCE} {' '.join(nodes)} {bench.cell}"]

        # an nfet passing each positive rail and a pfet passing ground, each into a high resistance, give
        # the levels a node reaches through a device of the other polarity at this corner
        nfet, pfet, width, length = bench.reference
        for rail in sorted({volts for volts in bench.supplies.values() if volts > 0}):
            port = next(port for port, volts in sorted(bench.supplies.items()) if volts == rail)
            node = f"s_{source_name(port)}"
            lines += [f"xref_n{source_name(port)} {node} {node} ref_n{source_name(port)} 0 {nfet} w={width:g} l={length:g}",
                      f"rref_n{source_name(port)} ref_n{source_name(port)} 0 {REFERENCE_OHMS:g}"]
        top = max(bench.supplies.values())
        lines += [f"vref_top ref_top 0 {top:g}",
                  f"xref_p ref_p 0 0 ref_top {pfet} w={width:g} l={length:g}",
                  f"rref_p ref_p ref_top {REFERENCE_OHMS:g}", ".end"]
        return "\n".join(lines) + "\n"

    def start(self):
        if self.process is not None:
            return
        env = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(["ngspice", "-i", "deck.sp"], cwd=self.folder, env=env, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command(["echo loaded"], "loading the deck")

    def close(self):
        if self.process is not None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass

            # ngspice's CPU time is read when it is reaped, from its own usage, since a child still running
            # counts in no total
            _, status, usage = os.wait4(self.process.pid, 0)
            self.process.returncode = os.waitstatus_to_exitcode(status)
            self.seconds += usage.ru_utime + usage.ru_stime
            self.process.stdout.close()
            self.process = None

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()

    def command(self, lines, what):
        """Send lines and read ngspice's answer up to a marker; an error, or ngspice gone, fails."""
        self.marker += 1
        marker = f"@@done {self.marker}"
        try:
            self.process.stdin.write("\n".join(lines + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except OSError:
            raise OperatingError(f"{self.bench.cell} {self.pin}: ngspice ended before {what}") from None
        answer = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise OperatingError(f"{self.bench.cell} {self.pin}: ngspice ended during {what}: "
                                     + " | ".join(answer[-3:]))
            if line.strip() == marker:
                break
            answer.append(line.strip())
        problems = [line for line in answer if ERRORS.search(line) and "model issue" not in line.lower()]
        if problems:
            raise OperatingError(f"{self.bench.cell} {self.pin}: ngspice failed in {what}: {problems[0]}")
        return answer

    def alter(self, source, volts):
        if self.current.get(source) != volts:
            self.current[source] = volts
            return [f"alter {source} dc = {volts:g}"]
        return []

    def set_inputs(self, levels, before=None):
        lines = []
        for port in self.inputs:
            if port not in levels:
                raise OperatingError(f"{self.bench.cell} {self.pin}: input {port} is given no level")
            name = source_name(port)
            volts = levels[port] * self.high[port]
            if self.phase(port) is None:
                lines += self.alter(f"va_{name}", volts)
            else:
                first = (before or {}).get(port, levels[port]) * self.high[port]
                lines += self.alter(f"va_{name}", first) + self.alter(f"vb_{name}", volts)
        return lines

    def operating_point(self, levels, pin_level, nodes, what):
        """Voltage of each node in one operating point, the pin held at a level through the probe resistor."""
        self.start()
        lines = self.set_inputs(levels) + self.alter("vpin", pin_level * self.high[self.pin])
        raw = self.folder / "op.raw"
        if raw.exists():
            raw.unlink()
        self.count += 1
        self.command(lines + ["destroy all", "op", f"write {raw.name} all"], what)
        return voltages(raw, "Operating Point", self.wanted(nodes), what, self.node_name)

    def held(self, levels, before, nodes, what):
        """Voltages with the pin low and high after a transient that writes the latches, as the preamble does."""
        self.start()
        # the hold is released at the start, so the first step holds its other level
        start = {**levels, **before, self.hold.port: 1 - self.hold.level}
        lines = self.set_inputs(levels, start)
        raw = self.folder / "tran.raw"
        if raw.exists():
            raw.unlink()
        self.count += 1
        self.command(lines + ["destroy all", f"tran {RAMP:g} {HIGH_READ:g}", f"write {raw.name} all"], what)
        return [voltages(raw, "Transient Analysis", self.wanted(nodes), what, self.node_name, at)
                for at in (LOW_READ, HIGH_READ)]

    def node_name(self, node):
        """A node's name in the deck: a port is the node the instance is joined to, any other is inside it."""
        if node.startswith("ref_"):
            return node
        if node in self.outer:
            return self.outer[node]
        return spice_node(node, self.bench.global_nets)

    def wanted(self, nodes):
        return list(dict.fromkeys([*nodes, self.pin, *self.references().values(), "ref_p", CURRENT]))

    def references(self):
        """Nodes of the reference devices, by the rail each passes."""
        found = {}
        for rail in sorted({volts for volts in self.bench.supplies.values() if volts > 0}):
            port = next(port for port, volts in sorted(self.bench.supplies.items()) if volts == rail)
            found[rail] = f"ref_n{source_name(port)}"
        return found

    def reference_levels(self, values):
        """Levels through a device of the other polarity, read off the reference devices."""
        passed = {rail: values[node] for rail, node in self.references().items()}
        return Levels(tuple(sorted(set(self.bench.supplies.values()))), passed, values["ref_p"])


def voltages(raw, plot, nodes, what, naming, at=None):
    """Node voltages of an analysis from its raw file, at a time for a transient; a missing node fails."""
    try:
        vectors = read_raw(raw, plot)
    except RawError as error:
        raise OperatingError(f"{what}: {error}") from None
    index = -1
    if at is not None:
        times = vectors.get("time")
        if times is None or len(times) == 0 or times[-1] < at * (1 - 1e-9):
            raise OperatingError(f"{what}: the transient ended short of {at:g} s")
        index = int(max(i for i, time in enumerate(times) if time <= at * (1 + 1e-9)))
    found = {}
    for node in nodes:
        name = "i(vpin)" if node == CURRENT else f"v({naming(node)})"
        if name not in vectors:
            raise OperatingError(f"{what}: {raw.name} has no voltage of {node} ({name})")
        found[node] = float(vectors[name][index])
    return found


@dataclass
class Outcome:
    """Cubes of one undecided cube after the operating points: decided ones with their keys, driven ones
    with the pin's level, and those still undecided."""
    decided: list = field(default_factory=list)
    driven: list = field(default_factory=list)
    undecided: list = field(default_factory=list)


class Decider:
    """Splits a pin's undecided cubes on the inputs whose flip moves a near node's voltage class."""

    def __init__(self, session, circuit, rails, pin, side, held, hold, depth, limit, representative):
        self.session = session
        self.pin = pin
        self.side = side
        self.held = held
        self.hold = hold
        self.limit = limit
        self.representative = representative
        self.nodes = near_nodes(circuit, rails, pin, depth)
        self.support = Support(circuit, rails)
        self.known = {}
        self.levels = None
        self.count = 0

    def spent(self):
        return self.count

    def measure(self, cube):
        """The pin's driven level, or the classes of the near nodes with the pin low and high, at the cube's
        representative combination."""
        levels, stored, preamble = self.representative(cube)
        name = state_name({**levels, **stored})
        if name in self.known:
            return self.known[name]
        if self.count >= self.limit:
            return None
        inputs = {**self.held, **levels}
        what = f"{self.session.bench.cell} {self.pin} cube {cube_words(cube)}"
        self.count += 1
        if preamble:
            before = {port.removesuffix(HOLD_MARK): level for port, level in stored.items()}
            low, high = self.session.held(inputs, before, self.nodes, what)
        else:
            low = self.session.operating_point(inputs, 0, self.nodes, what)
            high = self.session.operating_point(inputs, 1, self.nodes, what)
        if self.levels is None:
            self.levels = self.session.reference_levels(low)
        found = driven_level(low[CURRENT], high[CURRENT], self.session.high[self.pin])
        if found is not None:
            found = ("driven", found)
        else:
            found = ("op", tuple(level_class(low[node], self.levels) for node in self.nodes),
                     tuple(level_class(high[node], self.levels) for node in self.nodes))
        self.known[name] = found
        return found

    def value(self, cube, name):
        levels, stored, _ = self.representative(cube)
        return stored[name] if HOLD_MARK in name else levels[name]

    def free(self, cube):
        levels, stored, _ = self.representative(cube)
        names = [port for port in self.side if port not in cube and (self.hold is None or port != self.hold.port)]
        names += [name for name in stored if name not in cube]
        return self.support.ranked(self.nodes, names)

    def decide(self, cube):
        """The cube's pieces, split breadth first; one whose measurement the count does not allow stays undecided."""
        outcome = Outcome()
        queue = [cube]
        while queue:
            cube = queue.pop(0)
            found = self.measure(cube)
            if found is None:
                outcome.undecided.append(cube)
                continue
            # a driven cube is flipped too: its other combinations may not be driven, or driven the other way
            split = None
            spent = False
            for name in self.free(cube):
                flipped = self.measure({**cube, name: 1 - self.value(cube, name)})
                if flipped is None:
                    spent = True
                    break
                if flipped != found:
                    split = name
                    break
            if spent:
                outcome.undecided.append(cube)
            elif split is None and found[0] == "driven":
                outcome.driven.append((cube, found[1]))
            elif split is None:
                outcome.decided.append((cube, found))
            else:
                queue += [{**cube, split: 0}, {**cube, split: 1}]
        return outcome


def driven_level(low, high, swing):
    """The level the pad holds the pin at, from the current into the pin's source with the pin low and high,
    or None."""
    limit = swing / PROBE_OHMS
    if low > limit and -high <= limit:
        return 1
    if -high > limit and low <= limit:
        return 0
    return None


def cube_words(cube):
    return " ".join(f"{port}={level}" for port, level in cube.items()) or "any combination"
