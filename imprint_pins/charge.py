import math
from dataclasses import dataclass, replace

import numpy as np

from .curve import (FEMTO, INTEGRATOR, NO_BRANCHES, MeasureError, charge_resolution, crossing_time,
                    current_resolution, divider_level, late_branches, near_charge, predict, probe_vectors)
from .decks import render
from .known import line_through, split_static
from .rawfile import RawError


class NotSettled(MeasureError):
    def __init__(self, message, needed=None):
        super().__init__(message)
        self.needed = needed


@dataclass
class Limits:
    settle: float = 0.005
    correction: float = 0.10
    agreement: float = 0.01
    resolution: float = charge_resolution()
    current: float = current_resolution()

    def correction_floor(self, span):
        """Largest static correction (C) over span (s) that the bench can't tell from none."""
        return self.resolution + self.current * span


@dataclass
class EdgeResult:
    edge: str
    c: float
    c1: float
    c2: float
    q: float
    correction: float
    crossing: float
    floor: bool = False


@dataclass
class Tail:
    earlier: float
    last: float
    remaining: float
    tau: float = None


def settle_tail(time, charge, end, window, current, floor):
    """Charge still to come past a settle window's end, as a geometric series of its last two quarters.

    current is the static pin current (A, into the pin). A last flow no larger than floor counts as
    settled, and one that does not shrink or turns round has no bound (remaining infinite).
    """
    begin = end - window
    # the deck prints the stop time to nine digits, so the run may end a rounding short of it
    slack = 1e-6 * window
    if begin < time[0] - slack or end > time[-1] + slack:
        raise MeasureError(f"settle window {begin:g} to {end:g} s lies outside the run "
                           f"({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"settle window {begin:g} to {end:g} s holds fewer than two time points")

    quarter = window / 4
    points = np.interp([end - 2 * quarter, end - quarter, end], time, charge)
    if not (np.all(np.isfinite(charge[inside])) and np.all(np.isfinite(points))):
        raise MeasureError(f"charge is not a number between {begin:g} and {end:g} s")
    earlier = points[1] - points[0] - current * quarter
    last = points[2] - points[1] - current * quarter
    if abs(last) <= floor:
        return Tail(earlier, last, 0.0)

    ratio = last / earlier if earlier else np.inf
    if not 0 < ratio < 1:
        return Tail(earlier, last, np.inf)
    return Tail(earlier, last, abs(last) * ratio / (1 - ratio), quarter / float(np.log(1 / ratio)))


def not_settled(edge, where, tail, q, window, limits, floor=False):
    """The error for a window whose tail is past the limit, with the window length that would settle it.

    With floor set, the edge's charge lies within the integrator's resolution, which is then the limit.
    """
    allowed = limits.resolution if floor else limits.settle * abs(q)
    if floor:
        limit = f"the integrator's resolution of {limits.resolution:.4g} C, the edge's charge being within it"
        last, earlier = f"{tail.last:.4g} C", f"{tail.earlier:.4g} C"
        remaining = f"{tail.remaining:.4g} C"
    else:
        limit = f"limit {limits.settle:.2%}"
        last, earlier = f"{100 * tail.last / q:.3g}% of the edge's charge", f"{100 * tail.earlier / q:.3g}%"
        remaining = f"{100 * tail.remaining / abs(q):.3g}% of the edge's charge"
    if tail.tau is None:
        return NotSettled(
            f"{edge}: charge {where} the edge does not die away ({last} in the window's last quarter against "
            f"{earlier} in the quarter before, {limit})",
            needed=2 * window,
        )
    # aim for half the limit, so the longer window is not itself on the edge of it
    needed = max(2 * window, window + tail.tau * np.log(tail.remaining / (0.5 * allowed)))
    return NotSettled(
        f"{edge}: charge still to come {where} the edge is about {remaining} ({limit}, tail time constant "
        f"{tail.tau * 1e9:.4g} ns)",
        needed=needed,
    )


def measure_edge(time, volts, charge, edge, span, before, currents, levels, threshold, limits):
    """C, C1 and C2 of one edge from the integrator (charge in coulombs).

    span is (start, ramp end, window end) of this edge, before is (end, length) of the settle
    window ahead of it, currents are the static pin currents (A, into the pin) at the levels
    before and after the edge, from operating points, and levels the pin's start and end volts.
    """
    start, ramp_end, end = span
    window = end - ramp_end
    current_before, current_after = currents
    begin, finish = levels
    swing = finish - begin
    level = min(levels) + threshold * abs(swing)
    crossing = crossing_time(time, volts, start, end, level)

    inside = (time >= start) & (time <= end)
    at = np.interp([start, crossing, end], time, charge)
    if not (np.all(np.isfinite(charge[inside])) and np.all(np.isfinite(at))):
        raise MeasureError(f"{edge}: charge is not a number between {start:g} and {end:g} s")
    correction1 = current_before * (crossing - start)
    correction2 = current_after * (end - crossing)
    q1 = at[1] - at[0] - correction1
    q2 = at[2] - at[1] - correction2
    q = q1 + q2

    # a charge the integrator can't resolve is no capacitance, and then neither its correction nor
    # its tail may lie past that resolution
    floor = abs(q) <= limits.resolution
    if not floor and q / swing <= 0:
        raise MeasureError(f"{edge}: charge {q:.4g} C has the wrong sign for the edge")

    allowed = limits.resolution if floor else limits.settle * abs(q)
    late = []
    for where, window_end, length, current in (("before", before[0], before[1], current_before),
                                               ("after", end, window, current_after)):
        tail = settle_tail(time, charge, window_end, length, current, limits.resolution if floor else allowed / 10)
        if tail.remaining > allowed:
            late.append(not_settled(edge, where, tail, q, length, limits, floor))
    if late:
        raise max(late, key=lambda error: error.needed)

    if floor:
        if abs(correction1 + correction2) > limits.correction_floor(end - start):
            raise MeasureError(
                f"{edge}: static current correction of {abs(correction1 + correction2):.4g} C, past its resolution "
                f"of {limits.correction_floor(end - start):.4g} C, on an edge whose charge {q:.4g} C lies within "
                f"the integrator's resolution of {limits.resolution:.4g} C, so the pin has a DC path"
            )
        return EdgeResult(edge, 0.0, 0.0, 0.0, q, math.nan, crossing, floor=True)

    correction = abs(correction1 + correction2) / abs(q)
    if correction > limits.correction:
        raise MeasureError(
            f"{edge}: static current correction is {correction:.1%} of the charge (limit {limits.correction:.0%}), "
            "so the pin has a DC path"
        )
    return EdgeResult(edge, q / swing, q1 / (level - begin), q2 / (finish - level), q, correction, crossing)


def check_agreement(rise, fall, limits):
    if rise.floor and fall.floor:
        return 0.0
    if rise.floor or fall.floor:
        empty, other = (rise, fall) if rise.floor else (fall, rise)
        raise MeasureError(
            f"{empty.edge} charge {empty.q:.4g} C lies within the integrator's resolution of "
            f"{limits.resolution:.4g} C, but {other.edge} C is {other.c / FEMTO:.4g} fF: a DC path or an unsettled run"
        )
    larger = max(rise.c, fall.c)
    gap = abs(rise.c - fall.c) / larger
    if gap > limits.agreement:
        raise MeasureError(
            f"rise C {rise.c / FEMTO:.4g} fF and fall C {fall.c / FEMTO:.4g} fF differ by {gap:.2%} "
            f"(limit {limits.agreement:.0%}): a DC path or an unsettled run"
        )
    return gap


def measure_probe(time, volts, charge, edges, swing, thresholds, limits, static):
    """Both measured edges of one probe; static is the pin current (A, into the pin) low and high."""
    low, high = static
    results, late = [], []
    for edge, span, currents, levels in (("rise", edges.rise, (low, high), (0.0, swing)),
                                         ("fall", edges.fall, (high, low), (swing, 0.0))):
        try:
            results.append(measure_edge(time, volts, charge, edge, span, (span[0], edges.window),
                                        currents, levels, thresholds[edge], limits))
        except NotSettled as error:
            late.append(error)
    if late:
        raise max(late, key=lambda error: error.needed or 0.0)

    rise, fall = results
    check_agreement(rise, fall, limits)
    return rise, fall


def from_level(pin, curve, level, edge):
    """The curve from the level on, where the resistor bench's pin rests before its step."""
    sign = 1 if edge == "rise" else -1
    progress = sign * (pin - pin[0])
    offset = sign * (level - pin[0])
    if not 0 <= offset < progress[-1]:
        raise MeasureError(f"the resistor bench's pin rests at {level:.4g} V, outside the charge bench's curve "
                           f"from {pin[0]:.4g} V to {pin[-1]:.4g} V")
    after = progress > offset
    return (np.concatenate([[level], pin[after]]),
            np.concatenate([[np.interp(offset, progress, curve)], curve[after]]))


def predicted(job, probe, time, volts, charge, edges, static, edge, late=True, conductance=None):
    """Cpred of one edge for the probe's resistor and step.

    The model is the edge's charge-voltage curve over the ramp, with the charge that still flows
    after the ramp as branches behind resistances beside it. late=False leaves the branches out,
    so the curve is taken as quasi-static. conductance is the probe's known resistor as (siemens,
    level): the resistor bench's pin then rests between the source and that level, and the curve
    is taken from where it rests.
    """
    ramp = job.extra.get("source_ramp")
    if ramp is None:
        return math.nan
    span = edges.rise if edge == "rise" else edges.fall
    start, ramp_end, _ = span
    before = static[0] if edge == "rise" else static[1]
    currents = (static[0], static[1]) if edge == "rise" else (static[1], static[0])
    inside = (time > start) & (time <= ramp_end)
    times = np.concatenate([[start], time[inside]])
    pin = np.concatenate([[np.interp(start, time, volts)], volts[inside]])
    curve = np.concatenate([[np.interp(start, time, charge)], charge[inside]])
    curve = curve - curve[0] - before * (times - start)
    levels = (0.0, probe.swing) if edge == "rise" else (probe.swing, 0.0)

    try:
        branches = late_branches(time, volts, charge, span, levels, currents) if late else NO_BRANCHES
        curve = near_charge(times, pin, curve, branches, *levels)

        # time points at which the source has not moved on carry no new point of the curve
        progress = (pin - pin[0]) * (1 if edge == "rise" else -1)
        ahead = np.concatenate([[True], progress[1:] > np.maximum.accumulate(progress)[:-1]])
        pin, curve = pin[ahead], curve[ahead]
        rest = levels
        if conductance is not None:
            rest = tuple(divider_level(level, probe.ohms, conductance) for level in levels)
            pin, curve = from_level(pin, curve, rest[0], edge)
        return predict(pin, curve, probe.ohms, ([0.0, ramp], list(levels)), *rest, branches=branches,
                       conductance=conductance)
    except MeasureError as error:
        raise MeasureError(f"{edge}: Cpred: {error}") from None


def settled_currents(vectors, probe, edges, sense, where):
    """Pin currents (A, into the pin) at the ends of the settle windows ahead of the measured rise and fall.

    There the pin has been low, then high, for a whole window, and the latches hold what the preamble
    wrote. An operating point at the same levels solves the latches afresh and may find the other
    state. A known resistor's sense current, from the operating points, is taken off as in the op.
    """
    name = f"i(v{probe.index})"
    if name not in vectors:
        raise RawError(f"{where}: vector {name} is not in the raw file")
    # the deck gives its breakpoints to nine digits, so the ramp may start a rounding ahead of the window's end
    slack = 1e-6 * edges.window
    at = -np.interp([edges.rise[0] - slack, edges.fall[0] - slack], vectors["time"], vectors[name])
    if not np.all(np.isfinite(at)):
        raise MeasureError(f"{where}: pin current is not a number at the ends of the settle windows")
    if sense is not None:
        at = at - np.asarray(sense)
    return float(at[0]), float(at[1])


def static_currents(vectors, probe, edges, static, where):
    """Static pin currents (low, high), the sense currents, and where the static currents came from.

    A probe with a preamble takes them from the transient, every other probe from its operating points.
    """
    currents, sense = split_static(static[probe.index])
    if not probe.preamble:
        return currents, sense, "op"
    return settled_currents(vectors, probe, edges, sense, where), sense, "transient"


def measure(job, vectors, static, edges, limits):
    thresholds = {edge: job.corner.header.threshold(edge) for edge in ("rise", "fall")}
    rows = []
    unsettled = []
    for probe in job.probes:
        where = f"{job.cell} {probe.pin} [{probe.state}] at {job.corner.name}"
        time, volts, charge, *removed = probe_vectors(vectors, probe, where, ["v(k{n})"] if probe.known else [])
        currents, sense, source = static_currents(vectors, probe, edges, static, where)
        try:
            results = measure_probe(time, volts, charge, edges, probe.swing, thresholds, limits, currents)
            conductance = None
            if probe.known is not None:
                conductance = line_through((0.0, probe.swing), sense, f"known resistor {probe.known.instance}")
        except NotSettled as error:
            unsettled.append((error.needed or 0.0, f"{where}: {error}"))
            continue
        except MeasureError as error:
            raise type(error)(f"{where}: {error}") from None
        cpred = {}
        for result in results:
            if result.floor:
                cpred[result.edge] = 0.0
                continue
            try:
                cpred[result.edge] = predicted(job, probe, time, volts, charge, edges, currents, result.edge,
                                               late=job.extra.get("late", True), conductance=conductance)
            except MeasureError as error:
                raise type(error)(f"{where}: {error}") from None
        for result in results:
            span = edges.rise if result.edge == "rise" else edges.fall
            rows.append({
                "job": job.name,
                "cell": job.cell,
                "pin": probe.pin,
                "corner": job.corner.name,
                "state": probe.state,
                "edge": result.edge,
                "bench": "charge",
                "c_ff": result.c / FEMTO,
                "c1_ff": result.c1 / FEMTO,
                "c2_ff": result.c2 / FEMTO,
                "cpred_ff": cpred[result.edge] / FEMTO,
                "q_fc": result.q / FEMTO,
                "correction_pct": 100 * result.correction,
                "window_ns": edges.window * 1e9,
                "swing_v": probe.swing,
                "known_ohm": 1 / conductance[0] if conductance else math.nan,
                "removed_fc": removed_charge(time, removed, span) / FEMTO,
                "static_source": source,
                "static_low_na": currents[0] * 1e9,
                "static_high_na": currents[1] * 1e9,
            })
    if unsettled:
        needed, message = max(unsettled, key=lambda item: item[0])
        raise NotSettled(message, needed=needed or None)
    return rows


def removed_charge(time, removed, span):
    """Charge (C) that the known resistor carried from the edge's start to its window's end, or NaN."""
    if not removed:
        return math.nan
    start, _, end = span
    at = np.interp([start, end], time, removed[0] * INTEGRATOR)
    if not np.all(np.isfinite(at)):
        raise MeasureError(f"removed charge is not a number between {start:g} and {end:g} s")
    return float(at[1] - at[0])


def run(job, simulate, settings):
    """Measure every probe, growing the settle window while any tail is still to come.

    The window grows straight to the length the estimated time constant needs, and at least twice
    as long; the largest time step grows with it. simulate(deck) returns the raw vectors and the
    static currents of one deck and whether ngspice ran.
    """
    limits = Limits(settings["settle_tolerance"], settings["correction_limit"], settings["edge_agreement"],
                    charge_resolution(job.options), current_resolution(job.options))
    edges, step = job.edges, job.step
    simulated = kept = 0
    for _ in range(settings["settle_doublings"] + 1):
        current = replace(job, edges=edges, step=step)
        vectors, static, ran = simulate(render(current, job.extra["models"], job.extra["section"]))
        simulated, kept = simulated + ran, kept + (not ran)
        try:
            rows = measure(job, vectors, static, edges, limits)
        except NotSettled as error:
            last = error
            needed = max(error.needed or 0.0, 2 * edges.window)
            needed = edges.ramp * math.ceil(needed / edges.ramp - 1e-9)
            step *= needed / edges.window
            edges = replace(edges, window=needed)
            continue
        return rows, simulated, kept
    raise NotSettled(f"{last} after {settings['settle_doublings']} growths of the settle window")
