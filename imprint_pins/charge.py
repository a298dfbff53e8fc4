from dataclasses import dataclass

import numpy as np

FEMTO = 1e-15


class MeasureError(Exception):
    pass


class NotSettled(MeasureError):
    def __init__(self, message, needed=None):
        super().__init__(message)
        self.needed = needed


@dataclass
class Limits:
    settle: float = 0.005
    correction: float = 0.10
    agreement: float = 0.01


@dataclass
class EdgeResult:
    edge: str
    c: float
    c1: float
    c2: float
    q: float
    correction: float
    crossing: float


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


def not_settled(edge, where, tail, q, window, limits):
    """The error for a window whose tail is past the limit, with the window length that would settle it."""
    allowed = limits.settle * abs(q)
    if tail.tau is None:
        return NotSettled(
            f"{edge}: charge {where} the edge does not die away ({100 * tail.last / q:.3g}% of the edge's "
            f"charge in the window's last quarter against {100 * tail.earlier / q:.3g}% in the quarter "
            f"before, limit {limits.settle:.2%})",
            needed=2 * window,
        )
    # aim for half the limit, so the longer window is not itself on the edge of it
    needed = max(2 * window, window + tail.tau * np.log(tail.remaining / (0.5 * allowed)))
    return NotSettled(
        f"{edge}: charge still to come {where} the edge is about {100 * tail.remaining / abs(q):.3g}% "
        f"of the edge's charge (limit {limits.settle:.2%}, tail time constant {tail.tau * 1e9:.4g} ns)",
        needed=needed,
    )


def crossing_time(time, volts, start, end, level):
    """First time in [start, end] at which the pin passes the level."""
    inside = (time >= start) & (time <= end)
    t = time[inside]
    v = volts[inside] - level
    if t.size < 2:
        raise MeasureError(f"no points between {start:g} and {end:g} s")
    sign = np.sign(v)
    changes = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if changes.size == 0:
        raise MeasureError(f"pin never crosses {level:g} V between {start:g} and {end:g} s")
    k = changes[0]
    if v[k] == v[k + 1]:
        return t[k]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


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
    if q / swing <= 0:
        raise MeasureError(f"{edge}: charge {q:.4g} C has the wrong sign for the edge")

    allowed = limits.settle * abs(q)
    late = []
    for where, window_end, length, current in (("before", before[0], before[1], current_before),
                                               ("after", end, window, current_after)):
        tail = settle_tail(time, charge, window_end, length, current, allowed / 10)
        if tail.remaining > allowed:
            late.append(not_settled(edge, where, tail, q, length, limits))
    if late:
        raise max(late, key=lambda error: error.needed)

    correction = abs(correction1 + correction2) / abs(q)
    if correction > limits.correction:
        raise MeasureError(
            f"{edge}: static current correction is {correction:.1%} of the charge (limit {limits.correction:.0%}), "
            "so the pin has a DC path"
        )
    return EdgeResult(edge, q / swing, q1 / (level - begin), q2 / (finish - level), q, correction, crossing)


def check_agreement(rise, fall, limits):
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
