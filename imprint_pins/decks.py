from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from .known import deck_lines
from .states import state_name

DECKS = Path(__file__).resolve().parent.parent / "decks"
RAW = "out.raw"


class DeckError(Exception):
    pass


@dataclass
class Probe:
    index: int
    pin: str
    levels: dict
    swing: float = 0.0
    ohms: float = 0.0
    stored: dict = field(default_factory=dict)
    preamble: list = field(default_factory=list)
    held: dict = field(default_factory=dict)
    known: object = None

    @property
    def state(self):
        return state_name({**self.levels, **self.stored})


@dataclass
class Edges:
    """Times of the pin waveform: a warm-up rise and fall, then the measured rise and fall.

    Each edge is followed by a settle window. The warm-up cycle leaves floating internal nodes
    (the stack of a disabled three-state driver) where the measured cycle leaves them, so the
    measured rise and fall move the same charge.
    """
    ramp: float
    window: float
    points: int = 32
    lead: float = 0.0
    after: tuple = ()

    def edge(self, index):
        start = self.lead + self.window + index * (self.window + self.ramp)
        return start, start + self.ramp, start + self.ramp + self.window

    @property
    def rise(self):
        return self.edge(2)

    @property
    def fall(self):
        return self.edge(3)

    @property
    def stop(self):
        return self.fall[2]

    def wave(self, swing, thresholds=None, head=None):
        """PWL points; each ramp is cut into equal pieces, which ngspice takes as breakpoints.

        The breakpoints hold the time step to a fraction of the ramp where the cell switches, and
        leave it free to grow while the pin is still. One of them lies on each edge's input
        threshold, so a time step falls exactly on the split between C1 and C2. head is the pin's
        own preamble as (time, volts) points, which must end at 0 V before the first edge.
        """
        thresholds = thresholds or {"rise": 0.5, "fall": 0.5}
        points = list(head or [(0.0, 0.0)])
        if points[-1][1] != 0.0 or points[-1][0] >= self.edge(0)[0]:
            raise DeckError(f"the pin's preamble ends at {points[-1][1]:g} V at {points[-1][0]:g} s, not at 0 V "
                            f"ahead of the first edge at {self.edge(0)[0]:g} s")
        level = 0.0
        for index in range(4):
            start, ramp_end, _ = self.edge(index)
            target = swing - level
            share = thresholds["rise"] if level == 0.0 else 1.0 - thresholds["fall"]
            fractions = sorted({k / self.points for k in range(self.points + 1)} | {share})
            for fraction in fractions:
                points.append((start + fraction * self.ramp, level + fraction * (target - level)))
            for delay in self.after:
                if delay < self.window:
                    points.append((start + self.ramp + delay, target))
            level = target
        points.append((self.stop, level))
        return " ".join(f"{time:.9g} {volts:.9g}" for time, volts in points)


@dataclass
class Job:
    name: str
    cell: str
    corner: object
    ports: list
    probes: list
    edges: Edges
    supplies: dict
    related: dict
    netlist: Path
    options: str
    step: float
    bench: str = "charge"
    extra: dict = field(default_factory=dict)
    max_points: int | None = None


def ramp_time(slew, header, edge="rise"):
    """Full 0-100% ramp whose time between the header's slew thresholds is the given slew."""
    derate = header.attributes["slew_derate_from_library"]
    return slew * derate / header.slew_share(edge)


def template(name):
    path = DECKS / name
    if not path.is_file():
        raise DeckError(f"deck template {path} is missing")
    return Template(path.read_text())


def supply_node(port):
    return f"s_{port.lower()}"


def port_nodes(job, probe):
    """Nodes of one probe's instance: the pin's source, the supplies, tied inputs and open outputs."""
    nodes = []
    for port in job.ports:
        if port == probe.pin:
            nodes.append(f"p{probe.index}")
        elif port in job.supplies:
            nodes.append(supply_node(port))
        elif port in probe.levels and probe.preamble:
            nodes.append(f"i{probe.index}_{port.lower()}")
        elif port in probe.levels or port in probe.held:
            power, ground = job.related[port]
            nodes.append(supply_node(power if {**probe.held, **probe.levels}[port] else ground))
        elif port in job.related:
            nodes.append(f"o{probe.index}_{port}")
        else:
            raise DeckError(f"{job.cell}: port {port} is neither a supply nor a pin of the cell view")
    return " ".join(nodes)


PREAMBLE_STEP = 2e-9


def preamble_lead(probes):
    """Time the longest preamble takes before the first settle window, one step a change."""
    steps = max((len(probe.preamble) for probe in probes), default=0)
    return (steps + 1) * PREAMBLE_STEP if steps else 0.0


def preamble_lines(job, probe, ramp):
    """Sources of the side inputs of a probe that sets its stored value before the measurement.

    Each side input follows the preamble one step at a time, with the bench's own ramp, and then
    holds the state's level. The dc value is that level too, so the operating points of the
    static currents see the state and not the first step.
    """
    if not probe.preamble:
        return []
    lines = []
    for port, final in probe.levels.items():
        power, ground = job.related[port]
        high = job.supplies[power] - job.supplies[ground]
        level = probe.preamble[0].get(port, final)
        points = [(0.0, level)]
        for number, step in enumerate(probe.preamble[1:] + [probe.levels], start=1):
            wanted = step.get(port, level)
            if wanted != level:
                time = number * PREAMBLE_STEP
                points += [(time, level), (time + ramp, wanted)]
                level = wanted
        wave = " ".join(f"{time:.9g} {value * high:.9g}" for time, value in points)
        node = f"i{probe.index}_{port.lower()}"
        lines.append(f"vi{probe.index}_{port.lower()} {node} {supply_node(ground)} dc {final * high:g} pwl({wave})")
    return lines


def pin_preamble(probe, ramp):
    """Points of the pin's own source through a preamble that latches the pin's level, or None.

    The pin follows the preamble's steps like a side input and then returns to 0 V, the bench's
    first level, at the step where the side inputs take the state's levels.
    """
    if not probe.preamble or probe.pin not in probe.preamble[0]:
        return None
    level = probe.preamble[0][probe.pin]
    points = [(0.0, level)]
    for number, step in enumerate(probe.preamble[1:] + [{probe.pin: 0}], start=1):
        wanted = step.get(probe.pin, level)
        if wanted != level:
            time = number * PREAMBLE_STEP
            points += [(time, level), (time + ramp, wanted)]
            level = wanted
    return [(time, value * probe.swing) for time, value in points]


def supply_lines(job):
    lines = []
    for port, volts in sorted(job.supplies.items()):
        lines.append(f"v_{port.lower()} {supply_node(port)} 0 {volts:g}")
    return "\n".join(lines)


def render(job, models, section):
    """The deck of a job's bench, from decks/BENCH.sp and decks/BENCH_probe.sp."""
    points = job.max_points
    if isinstance(points, bool) or not isinstance(points, int) or points < 1:
        raise DeckError(f"{job.name}: transient limit {points!r} is not a whole number of time points")
    probe_template = template(f"{job.bench}_probe.sp")
    header = job.corner.header
    thresholds = {edge: header.threshold(edge) for edge in ("rise", "fall")}
    probes = []
    for probe in job.probes:
        text = probe_template.substitute(
            n=probe.index, ports=port_nodes(job, probe), cell=job.cell,
            wave=job.edges.wave(probe.swing, thresholds, pin_preamble(probe, job.edges.ramp)),
            ohms=f"{probe.ohms:.9g}",
        ).rstrip()
        probes.append("\n".join([text] + deck_lines(probe) + preamble_lines(job, probe, job.edges.ramp)))
    saves = " ".join(f"v(p{p.index}) i(v{p.index}) v(q{p.index})" + (f" v(k{p.index})" if p.known else "")
                     for p in job.probes)
    initial = " ".join(f"v(q{p.index})=0" + (f" v(k{p.index})=0" if p.known else "") for p in job.probes)

    def static(level):
        lines = []
        for p in job.probes:
            # a known resistor's current is echoed alone and taken off the pin's static current
            sensed = f" - i({p.known.sensed(p.index)})" if p.known else ""
            lines += [f"let s{p.index} = i(v{p.index}){sensed}", f'echo "static {level} {p.index} $&s{p.index}"']
            if p.known:
                lines += [f"let k{p.index} = i({p.known.sensed(p.index)})",
                          f'echo "sense {level} {p.index} $&k{p.index}"']
        return "\n".join(lines)

    def pins(high):
        return "\n".join(f"alter v{p.index} dc = {p.swing if high else 0:g}" for p in job.probes)

    return template(f"{job.bench}.sp").substitute(
        cell=job.cell,
        corner=job.corner.name,
        models=models,
        section=section,
        netlist=job.netlist.name,
        temperature=f"{job.corner.temperature:g}",
        options=job.options,
        supplies=supply_lines(job),
        probes="\n\n".join(probes),
        initial=initial,
        static_low=static("low"),
        static_high=static("high"),
        pins_high=pins(True),
        pins_low=pins(False),
        raw=RAW,
        saves=saves + (" " + " ".join(f"v(s{p.index})" for p in job.probes) if job.bench == "resistor" else ""),
        step=f"{job.step:.9g}",
        stop=f"{job.edges.stop:.9g}",
        points=points,
    )
