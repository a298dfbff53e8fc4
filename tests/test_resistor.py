import math

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.linalg import expm
from scipy.optimize import brentq

from imprint_pins.charge import MeasureError, NotSettled
from imprint_pins.curve import (CURVE_OFFSET, LATE_FLOOR, NEAR_LEAST, Branches, charge_resolution, current_resolution,
                                late_branches, near_charge, predict, rising_near, time_resolution)
from imprint_pins.resistor import LEAST_SWING, measure_edge

OHMS = 20e3
FARAD = 1e-12
SWING = 3.3
STEP = 1e-12
WINDOW = 10e-6
GRADING = 0.45
BUILT_IN = 0.8


def junction_charge(volts):
    """Charge of a junction whose Q/V over the swing is 1 pF."""
    shape = BUILT_IN / (1 - GRADING) * ((1 + volts / BUILT_IN) ** (1 - GRADING) - 1)
    full = BUILT_IN / (1 - GRADING) * ((1 + SWING / BUILT_IN) ** (1 - GRADING) - 1)
    return FARAD * SWING * shape / full


def junction_capacitance(volts):
    zero_bias = FARAD * SWING * (1 - GRADING) / BUILT_IN / ((1 + SWING / BUILT_IN) ** (1 - GRADING) - 1)
    return zero_bias * (1 + volts / BUILT_IN) ** -GRADING


def closed_form(edge):
    """CR of the junction behind the resistor for an ideal step."""
    if edge == "rise":
        value, _ = quad(lambda v: junction_capacitance(v) / (SWING - v), 0.0, SWING / 2, epsabs=0, epsrel=1e-12)
    else:
        value, _ = quad(lambda v: junction_capacitance(v) / v, SWING / 2, SWING, epsabs=0, epsrel=1e-12)
    return value / math.log(2)


def curve(edge, charge_of):
    volts = np.linspace(0.0, SWING, 2001)
    charge = charge_of(volts)
    if edge == "rise":
        return volts, charge, 0.0, SWING
    return volts[::-1], charge[::-1] - charge[-1], SWING, 0.0


def step(start_level, end_level, ramp=STEP):
    return [0.0, ramp], [start_level, end_level]


# Q/V is 1 pF, and the closed form gives 1.1364 pF rising (+13.6%) and 0.8431 pF falling (-15.7%)
@pytest.mark.parametrize("edge, expected", [("rise", 1.1364e-12), ("fall", 0.8431e-12)])
def test_junction_prediction(edge, expected):
    volts, charge, start_level, end_level = curve(edge, junction_charge)
    exact = closed_form(edge)
    # a femtosecond ramp stands for the ideal step
    cpred = predict(volts, charge, OHMS, step(start_level, end_level, 1e-15), start_level, end_level)

    assert exact == pytest.approx(expected, rel=1e-4)
    assert cpred == pytest.approx(exact, rel=0.005)
    assert abs(cpred - FARAD) / FARAD >= 0.13
    assert (cpred > FARAD) == (edge == "rise")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_capacitor_prediction(edge):
    volts, charge, start_level, end_level = curve(edge, lambda v: FARAD * v)
    table = predict(volts, charge, OHMS, step(start_level, end_level), start_level, end_level)

    def drive(t):
        return start_level + (end_level - start_level) * min(t / STEP, 1.0)
    function = predict(volts, charge, OHMS, drive, start_level, end_level)

    assert table == pytest.approx(FARAD, rel=0.01)
    assert function == pytest.approx(table, rel=1e-6)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_prediction_turns_back(edge):
    volts, charge, start_level, end_level = curve(edge, lambda v: FARAD * v)
    # a dent in the charge at 47% of the swing, then one at 53%
    along = np.abs(volts - start_level) / SWING
    dent = 0.005 * FARAD * SWING * np.exp(-((along - 0.47) / 0.003) ** 2)
    sign = 1 if edge == "rise" else -1
    with pytest.raises(MeasureError, match=f"{edge}: .* not monotonic in charge over the first half"):
        predict(volts, charge - sign * dent, OHMS, step(start_level, end_level), start_level, end_level)

    late = 0.005 * FARAD * SWING * np.exp(-((along - 0.53) / 0.003) ** 2)
    assert np.any(np.diff(sign * (charge - sign * late)) < 0)
    cpred = predict(volts, charge - sign * late, OHMS, step(start_level, end_level), start_level, end_level)
    assert cpred == pytest.approx(FARAD, rel=0.01)


@pytest.mark.parametrize("vector", ["volts", "charge"])
def test_prediction_not_a_number(vector):
    volts, charge, start_level, end_level = curve("rise", lambda v: FARAD * v)
    if vector == "volts":
        volts[100] = np.nan
    else:
        charge[100] = np.nan
    with pytest.raises(MeasureError, match="is not a number"):
        predict(volts, charge, OHMS, step(start_level, end_level), start_level, end_level)


@pytest.mark.parametrize("offset, fails", [(CURVE_OFFSET * 0.95, False), (CURVE_OFFSET * 1.05, True)])
def test_curve_start(offset, fails):
    volts, charge, start_level, end_level = curve("rise", lambda v: FARAD * v)
    shifted = volts + offset * SWING
    if fails:
        with pytest.raises(MeasureError, match="rise: .* curve starts at 0.003465 V, off the start level 0 V"):
            predict(shifted, charge, OHMS, step(start_level, end_level), start_level, end_level)
    else:
        cpred = predict(shifted, charge, OHMS, step(start_level, end_level), start_level, end_level)
        assert cpred == pytest.approx(FARAD, rel=0.01)


@pytest.mark.parametrize("source, message", [
    ("1ps", "neither a callable nor a"),
    (([1e-12, 2e-12], [0.0, SWING]), "must start at 0 s"),
    (([0.0, 2e-12, 1e-12], [0.0, SWING, SWING]), "never decrease"),
    (([0.0, 1e-12], [0.0, np.nan]), "source values is not a number"),
    (([0.0, 1e-12, 2e-12], [0.0, SWING]), "differ in length"),
])
def test_source_garbled(source, message):
    volts, charge, start_level, end_level = curve("rise", lambda v: FARAD * v)
    with pytest.raises(MeasureError, match=message):
        predict(volts, charge, OHMS, source, start_level, end_level)


def test_prediction_curve_short():
    volts, charge, start_level, end_level = curve("rise", lambda v: FARAD * v)
    kept = volts < 0.45 * SWING
    with pytest.raises(MeasureError, match="short of the 50% level"):
        predict(volts[kept], charge[kept], OHMS, step(start_level, end_level), start_level, end_level)


def test_source_short_of_half():
    volts, charge, start_level, end_level = curve("rise", lambda v: FARAD * v)
    with pytest.raises(MeasureError, match="never reaches its 50% level"):
        predict(volts, charge, OHMS, step(start_level, 0.45 * SWING), start_level, end_level)


@pytest.mark.parametrize("ohms", [0.0, -OHMS, np.nan])
def test_prediction_bad_resistor(ohms):
    volts, charge, start_level, end_level = curve("rise", lambda v: FARAD * v)
    with pytest.raises(MeasureError, match="not a positive number"):
        predict(volts, charge, ohms, step(start_level, end_level), start_level, end_level)


def step_response(elapsed, tau):
    """Share of the step reached by a node behind tau, for a linear step of STEP from elapsed 0."""
    elapsed = np.clip(elapsed, 0.0, None)
    during = (elapsed - tau * -np.expm1(-np.minimum(elapsed, STEP) / tau)) / STEP
    after = 1 - tau / STEP * np.expm1(STEP / tau) * np.exp(-elapsed / tau)
    return np.where(elapsed <= STEP, during, after)


def bench_grid(start):
    return np.unique(np.concatenate([
        np.linspace(0.0, start, 200),
        np.linspace(start, start + STEP, 101),
        start + STEP + np.geomspace(1e-16, WINDOW, 20000),
    ]))


def integral(time, current):
    steps = (current[1:] + current[:-1]) / 2 * np.diff(time)
    return np.concatenate([[0.0], np.cumsum(steps)])


def bench_edge(edge, farad=FARAD, leak=None):
    """The resistor bench's vectors for one edge of a capacitor, with a leak to ground beside it."""
    start = WINDOW
    span = (start, start + STEP, start + STEP + WINDOW)
    time = bench_grid(start)
    source_start, source_end = (0.0, SWING) if edge == "rise" else (SWING, 0.0)
    share = 1.0 if leak is None else leak / (OHMS + leak)
    conductance = 0.0 if leak is None else 1 / leak
    tau = farad * OHMS * share
    volts = share * (source_start + (source_end - source_start) * step_response(time - start, tau))
    source = (np.array([0.0, start, start + STEP, span[2]]),
              np.array([source_start, source_start, source_end, source_end]))
    charge = farad * volts + integral(time, volts * conductance)
    currents = (share * source_start * conductance, share * source_end * conductance)
    return time, volts, charge, source, span, currents


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_capacitor_bench(edge):
    time, volts, charge, source, span, currents = bench_edge(edge)
    result = measure_edge(time, volts, charge, source, span, currents, OHMS)

    assert result.edge.startswith(edge)
    assert result.cr == pytest.approx(FARAD, rel=0.01)
    assert result.settled == pytest.approx(FARAD, rel=0.01)
    assert result.t50 == pytest.approx(OHMS * FARAD * math.log(2), rel=0.01)
    assert result.levels == pytest.approx((0.0, SWING) if edge == "rise" else (SWING, 0.0), abs=1e-9)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_leak_moves_levels(edge):
    # 100 Mohm to ground leaves the pin 6.6 mV short of the supply and carries 10% of the charge
    time, volts, charge, source, span, currents = bench_edge(edge, leak=100e6)
    result = measure_edge(time, volts, charge, source, span, currents, OHMS)
    high = SWING * 100e6 / (100e6 + OHMS)

    assert result.levels == pytest.approx((0.0, high) if edge == "rise" else (high, 0.0), abs=1e-9)
    assert result.cr == pytest.approx(FARAD, rel=0.01)
    assert result.settled == pytest.approx(FARAD, rel=0.01)


def receiver_edge(edge, currents):
    """The resistor bench's vectors for one edge of a capacitor beside a static current that steps at the
    pin's 50% crossing, and that crossing.

    The current flows through the resistor, so each level sits its own drop off the source's level.
    """
    before, after = currents
    start = WINDOW
    span = (start, start + STEP, start + STEP + WINDOW)
    tau = FARAD * OHMS
    source_start, source_end = (0.0, SWING) if edge == "rise" else (SWING, 0.0)

    def free(t):
        return source_start + (source_end - source_start) * step_response(t - start, tau)

    levels = (source_start - OHMS * before, source_end - OHMS * after)
    middle = (levels[0] + levels[1]) / 2
    crossing = brentq(lambda t: float(free(t)) - OHMS * before - middle, start, span[2], xtol=1e-24, rtol=1e-15)

    time = np.unique(np.concatenate([bench_grid(start), [crossing]]))
    past = np.clip(time - crossing, 0.0, None)
    volts = free(time) - OHMS * before + OHMS * (after - before) * np.expm1(-past / tau)
    charge = FARAD * volts + before * np.minimum(time, crossing) + after * past
    source = (np.array([0.0, start, start + STEP, span[2]]),
              np.array([source_start, source_start, source_end, source_end]))
    return (time, volts, charge, source, span, currents), levels, crossing


# 5 uA and 2 uA through 20 kohm, each way round: the current before the crossing carries 0.9% to 2.2% of
# the edge's charge and the one after it 6 to 15 times it
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("currents", [(5e-6, 2e-6), (2e-6, 5e-6)])
def test_static_current_removed(edge, currents):
    vectors, levels, crossing = receiver_edge(edge, currents)
    result = measure_edge(*vectors, OHMS)
    start = vectors[4][0]

    swing = levels[1] - levels[0]
    assert currents[0] * (crossing - start) > 0.008 * FARAD * abs(swing)
    assert result.levels == pytest.approx(levels, rel=0, abs=1e-9)
    assert result.settled == pytest.approx(FARAD, rel=1e-6, abs=0)
    assert result.t50 == pytest.approx(crossing - start - STEP / 2, rel=1e-6, abs=0)
    assert result.cr == pytest.approx((crossing - start - STEP / 2) / (OHMS * math.log(2)), rel=1e-6, abs=0)


@pytest.mark.parametrize("share, fails", [(LEAST_SWING * 0.95, True), (LEAST_SWING * 1.05, False)])
def test_least_swing(share, fails):
    leak = OHMS * share / (1 - share)
    time, volts, charge, source, span, currents = bench_edge("rise", leak=leak)
    if fails:
        with pytest.raises(MeasureError, match=f"rise at 1e-05 s: pin swings {share * SWING:.4g} V against"):
            measure_edge(time, volts, charge, source, span, currents, OHMS)
    else:
        result = measure_edge(time, volts, charge, source, span, currents, OHMS)
        assert result.levels == pytest.approx((0.0, share * SWING), rel=1e-9)


def test_pin_held():
    time, volts, charge, source, span, currents = bench_edge("rise")
    with pytest.raises(MeasureError, match="rise at 1e-05 s: pin swings 0 V"):
        measure_edge(time, np.zeros_like(volts), charge, source, span, currents, OHMS)


def test_pin_against_source():
    time, volts, charge, source, span, currents = bench_edge("rise")
    with pytest.raises(MeasureError, match="rise at 1e-05 s: pin swings -3.3 V"):
        measure_edge(time, SWING - volts, charge, source, span, currents, OHMS)


def test_pin_ahead_of_source():
    time, volts, charge, source, span, currents = bench_edge("rise")
    # a source ramp of a microsecond puts its 50% point well after the pin's crossing
    late = (np.array([0.0, span[0], span[0] + 1e-6, span[2]]), source[1])
    with pytest.raises(MeasureError, match="ahead of the source"):
        measure_edge(time, volts, charge, late, span, currents, OHMS)


def test_source_flat():
    time, volts, charge, source, span, currents = bench_edge("rise")
    with pytest.raises(MeasureError, match="source does not step"):
        measure_edge(time, volts, charge, (source[0], np.zeros(4)), span, currents, OHMS)


@pytest.mark.parametrize("vector, place", [("volts", 1e-9), ("charge", 0.0), ("charge", 1e-9), ("charge", 5e-6)])
def test_bench_not_a_number(vector, place):
    time, volts, charge, source, span, currents = bench_edge("fall")
    # at the step, at the crossing's time scale, and in the window
    index = np.searchsorted(time, span[1] + place)
    (volts if vector == "volts" else charge)[index] = np.nan
    name = "pin voltage" if vector == "volts" else "charge"
    with pytest.raises(MeasureError, match=f"fall at 1e-05 s: {name} is not a number") as caught:
        measure_edge(time, volts, charge, source, span, currents, OHMS)
    assert not isinstance(caught.value, NotSettled)


def slow_farad(share):
    """A capacitor whose charge past the window is the given share of the edge's charge."""
    return (WINDOW + STEP / 2) / math.log((1 + share) / share) / OHMS


def test_settled_inside():
    farad = slow_farad(0.0049)
    result = measure_edge(*bench_edge("rise", farad=farad), OHMS)

    # the window's own swing falls short by the same share, and its 50% level with it
    short = 0.0049 / 1.0049
    assert result.settled == pytest.approx(farad, rel=1e-6)
    assert result.levels[1] == pytest.approx(SWING * (1 - short), rel=1e-6)
    assert result.cr == pytest.approx(farad * -math.log((1 + short) / 2) / math.log(2), rel=1e-4)


def test_unsettled_window_is_measured():
    # no settle rule on the resistor bench's own window: what is still to come shows as a
    # disagreement with the charge bench, so the edge is measured and not refused
    farad = slow_farad(0.0051)
    result = measure_edge(*bench_edge("rise", farad=farad), OHMS)
    assert result.settled == pytest.approx(farad, rel=1e-6)


# the charge bench's ramp at 0.1 ns of slew between 20% and 80%
RAMP = 1.667e-10


def branch_edge(edge, near, farad, tau, window=None):
    """The charge bench's vectors for one edge of near at the pin with farad behind tau beside it."""
    start = 1e-9
    window = window or max(40 * RAMP, 20 * tau)
    span = (start, start + RAMP, start + RAMP + window)
    time = np.unique(np.concatenate([np.linspace(0.0, start, 20), np.linspace(start, span[1], 201),
                                     span[1] + np.geomspace(1e-15, window, 2000)]))
    elapsed = np.clip(time - start, 0.0, None)
    during = np.minimum(elapsed, RAMP)
    slope = SWING / RAMP
    ramp_end = slope * (RAMP + tau * np.expm1(-RAMP / tau))
    behind = np.where(elapsed <= RAMP, slope * (during + tau * np.expm1(-during / tau)),
                      SWING - (SWING - ramp_end) * np.exp(-(elapsed - RAMP) / tau))
    volts = slope * during
    charge = near * volts + farad * behind
    if edge == "rise":
        return time, volts, charge, span, (0.0, SWING)
    return time, SWING - volts, -charge, span, (SWING, 0.0)


def static_charge(time, ramp_end, currents):
    """Charge of a static current into the pin, currents[0] until the ramp's end and currents[1] after it."""
    return currents[0] * np.minimum(time, ramp_end) + currents[1] * np.clip(time - ramp_end, 0.0, None)


def branch_cpred(time, volts, charge, span, levels, late=True, currents=(0.0, 0.0)):
    """Cpred of a charge-bench edge for an ideal step, as charge.predicted builds it."""
    start, ramp_end, _ = span
    branches = late_branches(time, volts, charge, span, levels, currents) if late else None
    inside = (time >= start) & (time <= ramp_end)
    times, pin, curve = time[inside], volts[inside], charge[inside] - np.interp(start, time, charge)
    curve -= currents[0] * (times - start)
    if branches is not None:
        curve = near_charge(times, pin, curve, branches, *levels)
    return predict(pin, curve, OHMS, step(*levels, 1e-15), *levels, branches=branches), branches


def ladder_cr(near, farad, tau):
    """CR of near at the pin and farad behind tau, for an ideal step through OHMS."""
    behind = tau / farad
    matrix = np.array([[-(1 / OHMS + 1 / behind) / near, 1 / (behind * near)], [1 / tau, -1 / tau]])

    def short(t):
        return 0.5 - (expm(matrix * t) @ np.ones(2))[0]
    late = OHMS * (near + farad)
    t50 = brentq(short, 0.0, late, xtol=1e-6 * OHMS * near, rtol=1e-12)
    return t50 / (OHMS * math.log(2))


# a branch inside the ramp and one well past it, with more and with less charge than the pin's own
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("near, farad, tau, quasi_static", [
    (100e-15, 150e-15, 37.5e-12, 0.1966e-12),
    (100e-15, 150e-15, 3e-9, 0.1023e-12),
    (200e-15, 20e-15, 3e-9, 0.2003e-12),
])
def test_branch_prediction(edge, near, farad, tau, quasi_static):
    vectors = branch_edge(edge, near, farad, tau)
    cpred, branches = branch_cpred(*vectors)
    exact = ladder_cr(near, farad, tau)

    assert branches.taus.size > 0
    assert cpred == pytest.approx(exact, rel=0.005)
    assert branch_cpred(*vectors, late=False)[0] == pytest.approx(quasi_static, rel=0.001)


# 20 uA and 8 uA each way round: the current over the ramp carries 0.16% to 0.4% of the edge's charge, the
# one over the window 0.6 to 1.5 times it
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("currents", [(20e-6, 8e-6), (8e-6, 20e-6)])
def test_branch_static_current(edge, currents):
    near, farad, tau = 100e-15, 150e-15, 3e-9
    time, volts, charge, span, levels = branch_edge(edge, near, farad, tau)
    loaded = charge + static_charge(time, span[1], currents)
    cpred, branches = branch_cpred(time, volts, loaded, span, levels, currents=currents)
    clean, clean_branches = branch_cpred(time, volts, charge, span, levels)

    assert currents[0] * (span[1] - span[0]) > 0.0015 * (near + farad) * SWING
    assert cpred == pytest.approx(ladder_cr(near, farad, tau), rel=0.005, abs=0)
    assert cpred == pytest.approx(clean, rel=1e-6, abs=0)
    assert branches.farads == pytest.approx(clean_branches.farads, rel=1e-6, abs=0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_branch_removed(edge):
    vectors = branch_edge(edge, 100e-15, 0.0, 3e-9)
    cpred, branches = branch_cpred(*vectors)

    assert branches.taus.size == 0
    assert cpred == branch_cpred(*vectors, late=False)[0]
    assert cpred == pytest.approx(100e-15, rel=0.005)


def floor_farad(share, near, tau):
    """Capacitance behind tau whose charge after the ramp is the given share of the edge's charge."""
    lacking = SWING * tau / RAMP * -math.expm1(-RAMP / tau)
    return share * near * SWING / (lacking - share * SWING)


@pytest.mark.parametrize("share, found", [(LATE_FLOOR * 0.95, False), (LATE_FLOOR * 1.05, True)])
def test_late_floor(share, found):
    vectors = branch_edge("rise", 100e-15, floor_farad(share, 100e-15, 3e-9), 3e-9)
    cpred, branches = branch_cpred(*vectors)
    quasi_static = branch_cpred(*vectors, late=False)[0]

    assert (branches.taus.size > 0) == found
    if found:
        assert cpred != quasi_static
    assert cpred == pytest.approx(quasi_static, rel=0.005)


def test_late_not_a_number():
    time, volts, charge, span, levels = branch_edge("rise", 100e-15, 150e-15, 3e-9)
    charge[np.searchsorted(time, span[1] + 1e-9)] = np.nan
    with pytest.raises(MeasureError, match="rise: pin voltage or charge is not a number"):
        late_branches(time, volts, charge, span, levels, (0.0, 0.0))


def test_late_tail_short():
    time, volts, charge, span, levels = branch_edge("rise", 100e-15, 150e-15, 3e-9)
    kept = (time <= span[1]) | (time == time[-1])
    with pytest.raises(MeasureError, match="rise: fewer than two time points between the ramp's end"):
        late_branches(time[kept], volts[kept], charge[kept], span, levels, (0.0, 0.0))


@pytest.mark.parametrize("shift, message", [(0, "window -1e-12 s must both"), (1, "ramp -1e-12 s and")])
def test_late_negative_span(shift, message):
    time, volts, charge, span, levels = branch_edge("rise", 100e-15, 150e-15, 3e-9)
    start, ramp_end, _ = span
    bad = (start, ramp_end, ramp_end - 1e-12) if shift == 0 else (start, start - 1e-12, ramp_end)
    with pytest.raises(MeasureError, match=message):
        late_branches(time, volts, charge, bad, levels, (0.0, 0.0))


def test_late_lengths_differ():
    time, volts, charge, span, levels = branch_edge("rise", 100e-15, 150e-15, 3e-9)
    with pytest.raises(MeasureError, match="differ in length"):
        late_branches(time, volts[:-1], charge, span, levels, (0.0, 0.0))


def test_late_wrong_sign():
    time, volts, charge, span, levels = branch_edge("rise", 100e-15, 150e-15, 3e-9)
    with pytest.raises(MeasureError, match="wrong sign for the edge"):
        late_branches(time, volts, -charge, span, levels, (0.0, 0.0))


# the larger excursion first and then last in the window, once just inside the limit and once past it
@pytest.mark.parametrize("early, late", [(1.05, 0.5), (0.5, 1.05), (0.95, 0.5), (0.5, 0.95)])
def test_pin_leaves_end_level(early, late):
    time, volts, charge, span, levels = branch_edge("fall", 100e-15, 150e-15, 3e-9)
    tail = np.nonzero(time > span[1])[0]
    volts[tail[10]] += early * CURVE_OFFSET * SWING
    volts[tail[-10]] -= late * CURVE_OFFSET * SWING
    largest = max(early, late)
    if largest > 1:
        with pytest.raises(MeasureError, match=f"fall: pin moves {largest * CURVE_OFFSET * SWING:.4g} V off"):
            late_branches(time, volts, charge, span, levels, (0.0, 0.0))
    else:
        assert late_branches(time, volts, charge, span, levels, (0.0, 0.0)).taus.size > 0


def held_edge():
    """5 fF at the pin, with a tail as if 250 fF behind 62 ps had taken its share of the ramp's charge,
    which the ramp's curve leaves out: a series resistance that falls toward the end level."""
    time, volts, charge, span, levels = branch_edge("rise", 5e-15, 250e-15, 62e-12)
    ramp = time <= span[1]
    charge[ramp] = 5e-15 * volts[ramp]
    charge[~ramp] -= np.interp(span[1], time, charge) - 5e-15 * SWING
    return time, volts, charge, span, levels


def test_near_curve_held_rising():
    time, volts, charge, span, levels = held_edge()
    start, ramp_end, _ = span
    branches = late_branches(time, volts, charge, span, levels, (0.0, 0.0))

    inside = (time >= start) & (time <= ramp_end)
    times, pin, curve = time[inside], volts[inside], charge[inside] - np.interp(start, time, charge)
    near = near_charge(times, pin, curve, branches, *levels)
    first = pin <= SWING / 2
    steps = np.diff(near[first]) / np.diff(curve[first])
    assert branches.taus.size > 0
    assert steps.min() >= NEAR_LEAST * (1 - 1e-6)
    assert steps.min() <= 2 * NEAR_LEAST
    assert predict(pin, near, OHMS, step(*levels, 1e-15), *levels, branches=branches) > 5e-15


# the current before the ramp adds 1.5% and then 4% to each step of the ramp's curve, more than the
# 1% the hold leaves it, so a curve that kept it would let the near curve turn back
@pytest.mark.parametrize("currents", [(1.5e-6, 4e-6), (4e-6, 1.5e-6)])
def test_near_curve_static_current(currents):
    time, volts, charge, span, levels = held_edge()
    start, ramp_end, _ = span
    loaded = charge + static_charge(time, ramp_end, currents)
    branches = late_branches(time, volts, loaded, span, levels, currents)
    clean = late_branches(time, volts, charge, span, levels, (0.0, 0.0))

    inside = (time >= start) & (time <= ramp_end)
    times, pin, curve = time[inside], volts[inside], charge[inside] - np.interp(start, time, charge)
    near = near_charge(times, pin, curve, branches, *levels)
    held = np.arange(np.nonzero(pin > SWING / 2)[0][0] + 1)
    steps = np.diff(near[held]) / np.diff(curve[held])
    assert currents[0] * (times[2] - times[1]) > NEAR_LEAST * (curve[2] - curve[1])
    assert branches.taus == pytest.approx(clean.taus, rel=0, abs=0)
    assert branches.farads == pytest.approx(clean.farads, rel=1e-6, abs=0)
    assert steps.min() == pytest.approx(NEAR_LEAST, rel=1e-4, abs=0)


# the tighter of the two steps of the first half first and then second
@pytest.mark.parametrize("curve", [np.array([0.0, 1.0, 3.0, 4.0]), np.array([0.0, 2.0, 3.0, 4.0])])
@pytest.mark.parametrize("share, held", [(0.99, False), (1.01, True)])
def test_rising_near_limit(curve, share, held):
    # one branch that takes the given share of what the near curve can give up at its tighter step
    along = np.array([0.0, 1.0, 2.0, 3.0])
    charges = np.array([[0.0], [1.0], [2.0], [2.5]])
    amplitude = share * (1 - NEAR_LEAST)
    shapes, target = np.array([[1.0]]), np.array([amplitude])
    result = rising_near("rise", np.array([amplitude]), shapes, target, along, curve, charges, 4.0)
    if held:
        assert result[0] == pytest.approx(1 - NEAR_LEAST, rel=1e-6)
    else:
        assert result[0] == amplitude


@pytest.mark.parametrize("branches", [
    Branches(np.array([-1e-15]), np.array([1e-9])),
    Branches(np.array([1e-15]), np.array([0.0])),
    Branches(np.array([1e-15, 2e-15]), np.array([1e-9])),
    Branches(np.array([np.nan]), np.array([1e-9])),
])
def test_prediction_branches_garbled(branches):
    volts, charge, start_level, end_level = curve("rise", lambda v: FARAD * v)
    with pytest.raises(MeasureError, match="branches need one finite capacitance"):
        predict(volts, charge, OHMS, step(start_level, end_level), start_level, end_level, branches=branches)


# a pin with no capacitance in the resistor bench

# ngspice's delmin with the bench's 100 ns largest step
TIME_FLOOR = 1e-18


def test_time_resolution():
    # the bench's window of 10 us over 100 steps, in a run of 50 us
    assert time_resolution(1e-7, 5e-5) == pytest.approx(1e-18)
    assert time_resolution(1e-7, 2e-6) == pytest.approx(4e-19)
    with pytest.raises(MeasureError, match="not positive times"):
        time_resolution(0.0, 5e-5)


def follower_edge(shift, current=0.0):
    """A pin that follows the source without delay, shifted by shift, and a steady current into it."""
    start = WINDOW
    span = (start, start + STEP, start + STEP + WINDOW)

    # the source steps a picosecond into the span, so the pin rests at 0 V at its start either way
    ramp = start + STEP + np.linspace(0.0, STEP, 101)
    time = np.unique(np.concatenate([bench_grid(start), ramp, ramp + shift]))
    source = (np.array([0.0, start + STEP, start + 2 * STEP, span[2]]), np.array([0.0, 0.0, SWING, SWING]))
    volts = 0.8 * np.interp(time - shift, *source)
    return time, volts, current * time, source, span, (current, current)


@pytest.mark.parametrize("share", [0.0, 0.99, -0.99])
def test_follower_reads_zero(share):
    result = measure_edge(*follower_edge(share * TIME_FLOOR), OHMS, time_floor=TIME_FLOOR)
    assert result.cr == 0.0
    assert result.settled == 0.0
    assert result.t50 == pytest.approx(share * TIME_FLOOR, abs=1e-20)


def test_follower_just_ahead_of_the_floor():
    with pytest.raises(MeasureError, match="ahead of the source, past the bench's time resolution of 1e-18 s"):
        measure_edge(*follower_edge(-1.01 * TIME_FLOOR), OHMS, time_floor=TIME_FLOOR)


def test_follower_just_behind_the_floor():
    # times near 10 us carry about 2e-21 s of rounding, so the shift of 1.01e-18 s is known to a few tenths
    # of a percent, and CR is held to the t50 that the bench read
    result = measure_edge(*follower_edge(1.01 * TIME_FLOOR), OHMS, time_floor=TIME_FLOOR)
    assert result.t50 == pytest.approx(1.01 * TIME_FLOOR, rel=1e-2)
    assert result.cr == pytest.approx(result.t50 / (OHMS * math.log(2)), rel=1e-12)


@pytest.mark.parametrize("share, fails", [(0.99, False), (1.01, True)])
def test_correction_floor_of_an_empty_edge(share, fails):
    # a steady current whose charge over the window is the given share of what the bench can't resolve
    _, _, _, _, span, _ = follower_edge(0.0)
    floor = charge_resolution() + current_resolution() * (span[2] - span[0])
    edge = follower_edge(0.0, share * floor / (span[2] - span[0]))
    if fails:
        with pytest.raises(MeasureError, match="static current correction of .* past its resolution .* DC path"):
            measure_edge(*edge, OHMS, time_floor=TIME_FLOOR)
        return
    assert measure_edge(*edge, OHMS, time_floor=TIME_FLOOR).settled == 0.0


@pytest.mark.parametrize("share, says", [(-1.01, "wrong sign"), (1.01, None)])
def test_settled_charge_just_past_the_floor(share, says):
    time, volts, _, source, span, currents = follower_edge(0.0)
    charge = share * charge_resolution() * np.clip((time - span[0]) / STEP, 0.0, 1.0)
    if says:
        with pytest.raises(MeasureError, match=says):
            measure_edge(time, volts, charge, source, span, currents, OHMS, time_floor=TIME_FLOOR)
        return
    result = measure_edge(time, volts, charge, source, span, currents, OHMS, time_floor=TIME_FLOOR)
    assert result.settled == pytest.approx(share * charge_resolution() / (0.8 * SWING), rel=1e-6)
