from dataclasses import dataclass

import numpy as np

FEMTO = 1e-15


class MeasureError(Exception):
    pass


class NotSettled(MeasureError):
    pass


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


def residual_flow(time, charge, end, window, current):
    """Charge that still moves in the window's last quarter once the static current is removed."""
    quarter = window / 4
    points = np.interp([end - quarter, end], time, charge)
    return abs(points[1] - points[0] - current * quarter)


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

    at = np.interp([start, crossing, end], time, charge)
    correction1 = current_before * (crossing - start)
    correction2 = current_after * (end - crossing)
    q1 = at[1] - at[0] - correction1
    q2 = at[2] - at[1] - correction2
    q = q1 + q2
    if q / swing <= 0:
        raise MeasureError(f"{edge}: charge {q:.4g} C has the wrong sign for the edge")

    moving_before = residual_flow(time, charge, before[0], before[1], current_before)
    moving_after = residual_flow(time, charge, end, window, current_after)
    for moving, where in ((moving_before, "before"), (moving_after, "after")):
        if moving > limits.settle * abs(q):
            raise NotSettled(
                f"{edge}: charge still moving {where} the edge ({moving / abs(q):.2%} of the edge's charge "
                f"in the window's last quarter, limit {limits.settle:.2%})"
            )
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
    rise = measure_edge(time, volts, charge, "rise", edges.rise, (edges.rise[0], edges.window),
                        (low, high), (0.0, swing), thresholds["rise"], limits)
    fall = measure_edge(time, volts, charge, "fall", edges.fall, (edges.fall[0], edges.window),
                        (high, low), (swing, 0.0), thresholds["fall"], limits)
    check_agreement(rise, fall, limits)
    return rise, fall
