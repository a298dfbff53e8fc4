import math
import re
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, minimize, nnls

from .rawfile import RawError

FEMTO = 1e-15
# the integrator counts in pC: in fC its charge would sit near the default chgtol before the first
# edge, and ngspice would take picosecond steps through every quiet window
INTEGRATOR = 1e-12


class MeasureError(Exception):
    pass


# ngspice's default vntol and abstol, and its shortest time step as a share of the largest (delmin)
VNTOL = 1e-6
ABSTOL = 1e-12
DELMIN = 1e-11
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text, what):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"{what} {text!r} is not a number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def tolerance(options, name, default):
    found = re.findall(rf"\b{name}\s*=\s*(\S+)", options, re.IGNORECASE)
    value = spice_number(found[-1], f"{name} in the options") if found else default
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} {value:g} in the options is not a positive tolerance")
    return value


def charge_resolution(options=""):
    """Smallest edge charge (C) that the integrator resolves.

    ngspice holds each node to vntol, so each reading of the integrator is good to vntol times its
    scale, and an edge's charge is the difference of two readings.
    """
    return 2 * tolerance(options, "vntol", VNTOL) * INTEGRATOR


def current_resolution(options=""):
    """Smallest static current (A) that an operating point resolves, ngspice's abstol."""
    return tolerance(options, "abstol", ABSTOL)


def time_resolution(step, stop):
    """Shortest time (s) that ngspice tells apart in a transient of this step and stop time.

    With no maximum step given, the largest step is the print step, or a fiftieth of the run where
    that is shorter, and ngspice takes times within delmin of a breakpoint as the breakpoint itself.
    """
    if not (math.isfinite(step) and math.isfinite(stop) and 0 < step and 0 < stop):
        raise MeasureError(f"transient step {step:g} s and stop {stop:g} s are not positive times")
    return DELMIN * min(step, stop / 50)


# a charge-bench curve may start this share of its swing off the start level
CURVE_OFFSET = 1e-3
HORIZON = 4.0
TOLERANCE = 1e-10
# charge after the ramp under this share of the edge's charge is read as none
LATE_FLOOR = 5e-4
# time constants of the late-charge fit, in ramps and windows
FASTEST = 0.1
SLOWEST = 3.0
TAUS_PER_DECADE = 8
FIT_POINTS_PER_DECADE = 16
# share of each rise of the charge-bench curve over the first half of the swing that the near curve keeps
NEAR_LEAST = 0.01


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


def probe_vectors(vectors, probe, where, extra=()):
    """Time, pin voltage and charge (C) of one probe, and any further vectors named, from a raw file."""
    names = ["time", f"v(p{probe.index})", f"v(q{probe.index})"] + [name.format(n=probe.index) for name in extra]
    missing = [name for name in names if name not in vectors]
    if missing:
        raise RawError(f"{where}: vector {missing[0]} is not in the raw file")
    time, volts, charge, *rest = (vectors[name] for name in names)
    return (time, volts, charge * INTEGRATOR, *rest)


def edge_name(start_level, end_level):
    return "rise" if end_level > start_level else "fall"


def finite_vectors(edge, *named):
    arrays = []
    for name, values in named:
        array = np.asarray(values, dtype=float)
        if array.ndim != 1 or array.size < 2:
            raise MeasureError(f"{edge}: {name} holds fewer than two points")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{edge}: {name} is not a number at {np.count_nonzero(~np.isfinite(array))} points")
        arrays.append(array)
    if len({array.size for array in arrays}) > 1:
        raise MeasureError(f"{edge}: " + " and ".join(name for name, _ in named) + " differ in length")
    return arrays


def source_wave(edge, source):
    """The source as a function of time and the times where its slope may change."""
    if callable(source):
        return source, np.empty(0), None
    try:
        times, values = source
    except (TypeError, ValueError):
        raise MeasureError(f"{edge}: source is neither a callable nor a (times, values) pair") from None
    times, values = finite_vectors(edge, ("source times", times), ("source values", values))
    if times[0] != 0.0 or np.any(np.diff(times) < 0):
        raise MeasureError(f"{edge}: source times must start at 0 s and never decrease")
    return (lambda t: np.interp(t, times, values)), times[1:], (times, values)


def source_crossing(edge, drive, table, level, latest):
    """First time the source passes level, no later than latest."""
    if table is not None:
        try:
            return crossing_time(table[0], table[1], 0.0, table[0][-1], level)
        except MeasureError:
            raise MeasureError(f"{edge}: source never passes its 50% level {level:.4g} V") from None

    # a callable is sampled up to the pin's crossing, which the source must pass first
    grid = np.linspace(0.0, latest, 4097)
    offset = np.array([float(drive(t)) for t in grid]) - level
    changes = np.nonzero(np.sign(offset[:-1]) * np.sign(offset[1:]) <= 0)[0]
    if changes.size == 0:
        raise MeasureError(f"{edge}: source never passes its 50% level {level:.4g} V before the pin does")
    k = changes[0]
    if offset[k] == 0.0:
        return grid[k]
    return brentq(lambda t: float(drive(t)) - level, grid[k], grid[k + 1], xtol=1e-12 * latest, rtol=1e-14)


@dataclass
class Branches:
    """Linear capacitances (F), each behind a resistance with its own time constant (s)."""
    farads: np.ndarray
    taus: np.ndarray


NO_BRANCHES = Branches(np.empty(0), np.empty(0))


def branch_volts(times, along, taus):
    """Voltage on a unit capacitance behind each time constant, from rest at the pin's first level.

    along is the pin's progress, taken as linear between samples, so each step is exact.
    """
    volts = np.empty((times.size, taus.size))
    held = np.full(taus.size, along[0])
    volts[0] = held
    for k in range(1, times.size):
        length = times[k] - times[k - 1]
        if length > 0:
            lag = taus * (along[k] - along[k - 1]) / length
            held = along[k] - lag + (held - along[k - 1] + lag) * np.exp(-length / taus)
        volts[k] = held
    return volts


def late_branches(time, volts, charge, span, levels, currents):
    """Branches that carry the charge still flowing after the charge bench's ramp.

    span is (start, ramp end, window end) of the edge, levels the pin's start and end volts and
    currents the static pin currents (A, into the pin) before and after the edge. The charge after
    the ramp is fitted as a sum of relaxations on a fixed grid of time constants, with
    non-negative amplitudes, and each amplitude is turned into the capacitance whose branch,
    driven by the measured ramp, leaves that much charge to come.
    """
    start, ramp_end, end = span
    edge = edge_name(*levels)
    ramp, window = ramp_end - start, end - ramp_end
    if not (ramp > 0 and window > 0):
        raise MeasureError(f"{edge}: ramp {ramp:g} s and window {window:g} s must both be positive")
    time, volts, charge = (np.asarray(values, dtype=float) for values in (time, volts, charge))
    if time.ndim != 1 or volts.shape != time.shape or charge.shape != time.shape:
        raise MeasureError(f"{edge}: time, pin voltage and charge differ in length")
    swing = levels[1] - levels[0]
    sign = math.copysign(1.0, swing)
    current_before, current_after = currents

    inside = (time > start) & (time <= end)
    if not (np.all(np.isfinite(volts[inside])) and np.all(np.isfinite(charge[inside]))):
        raise MeasureError(f"{edge}: pin voltage or charge is not a number between {start:g} and {end:g} s")
    tail = (time > ramp_end) & (time <= end)
    if np.count_nonzero(tail) < 2:
        raise MeasureError(f"{edge}: fewer than two time points between the ramp's end {ramp_end:g} s and "
                           f"the window's end {end:g} s")
    at = np.interp([start, ramp_end, end], time, charge)
    held = sign * (np.interp(ramp_end, time, volts) - levels[0])
    moved = np.max(np.abs(sign * (volts[tail] - levels[0]) - held))
    if moved > CURVE_OFFSET * abs(swing):
        raise MeasureError(f"{edge}: pin moves {moved:.4g} V off its end level after the ramp")

    # charge after the ramp, from 0 at the ramp's end
    after = np.concatenate([[0.0], time[tail] - ramp_end])
    late = sign * (np.concatenate([[at[1]], charge[tail]]) - at[1] - current_after * after)
    total = sign * (at[2] - at[0] - current_before * ramp - current_after * window)
    if total <= 0:
        raise MeasureError(f"{edge}: charge {sign * total:.4g} C has the wrong sign for the edge")
    if abs(late[-1]) <= LATE_FLOOR * total:
        return NO_BRANCHES

    # the pin over the ramp, and the curve Cpred takes apart into the near part and the branches
    ramp_part = (time > start) & (time <= ramp_end)
    times = np.concatenate([[start], time[ramp_part]])
    along = sign * (np.concatenate([[np.interp(start, time, volts)], volts[ramp_part]]) - levels[0])
    curve = sign * (np.concatenate([[at[0]], charge[ramp_part]]) - at[0] - current_before * (times - start))

    # points evenly spread in log time from well inside the fastest time constant, each weighed by
    # the inverse of the charge come so far: the first picoseconds after the ramp decide how much
    # of the ramp's charge the fast branches took, and on an absolute scale the window's end would
    # drown them
    decades = math.log10(window / (FASTEST * ramp / 10))
    fit = np.geomspace(FASTEST * ramp / 10, window, max(2, int(math.ceil(FIT_POINTS_PER_DECADE * decades)) + 1))
    target = np.interp(fit, after, late) / abs(late[-1])
    weights = 1 / np.maximum(np.abs(target), LATE_FLOOR)
    count = int(math.floor(TAUS_PER_DECADE * math.log10(SLOWEST * window / (FASTEST * ramp)) + 1e-9)) + 1
    taus = FASTEST * ramp * 10 ** (np.arange(count) / TAUS_PER_DECADE)
    shapes = -taus * np.expm1(-fit[:, None] / taus) * weights[:, None]
    norms = np.linalg.norm(shapes, axis=0)
    shapes /= norms
    target *= weights

    # farads of each branch per unit of fitted amplitude, from what it still lacks at the ramp's end
    response = branch_volts(times, along, taus)
    lacking = held - response[-1]
    if np.any(lacking <= 0):
        raise MeasureError(f"{edge}: pin does not move on over the ramp, so no branch can lag it")
    farads = abs(late[-1]) * taus / lacking / norms

    amplitudes, _ = nnls(shapes, target)
    amplitudes = rising_near(edge, amplitudes, shapes, target, along, curve, response * farads, abs(swing))
    kept = amplitudes > 0
    return Branches(amplitudes[kept] * farads[kept], taus[kept])


def rising_near(edge, amplitudes, shapes, target, along, curve, charges, swing):
    """The fitted amplitudes, held where needed so the near curve keeps rising over the first half of the swing.

    charges holds each branch's charge over the ramp per unit of amplitude. A series resistance
    that falls toward the end level (a pass transistor) gives a tail that linear branches read as
    more charge than reached the pin over the ramp, and the curve left over would turn back.
    """
    progress = np.concatenate([[True], along[1:] > np.maximum.accumulate(along)[:-1]])
    past = np.nonzero(along[progress] >= swing / 2)[0]
    last = past[0] + 1 if past.size else progress.sum()
    steps = np.diff(curve[progress][:last])
    taken = np.diff(charges[progress][:last], axis=0)
    room = (1 - NEAR_LEAST) * steps
    if np.all(taken @ amplitudes <= room) or np.any(steps <= 0):
        return amplitudes

    solution = minimize(lambda x: 0.5 * np.sum((shapes @ x - target) ** 2), np.zeros_like(amplitudes),
                        jac=lambda x: shapes.T @ (shapes @ x - target), method="SLSQP",
                        bounds=[(0, None)] * amplitudes.size,
                        constraints={"type": "ineq", "fun": lambda x: room - taken @ x, "jac": lambda x: -taken},
                        options={"ftol": 1e-14, "maxiter": 1000})
    if not solution.success:
        raise MeasureError(f"{edge}: late-charge fit with the near curve held rising failed, {solution.message}")
    # SLSQP leaves amplitudes a rounding above their bound of 0, and those branches are dropped
    return np.where(solution.x > 1e-9 * solution.x.max(), solution.x, 0.0)


def near_charge(times, volts, charge, branches, start_level, end_level):
    """The charge-voltage curve over the ramp less the branches' own charge at each sample."""
    if not branches.taus.size:
        return charge
    sign = math.copysign(1.0, end_level - start_level)
    along = sign * (np.asarray(volts, dtype=float) - start_level)
    return charge - sign * branch_volts(np.asarray(times, dtype=float), along, branches.taus) @ branches.farads


def divider_level(source, ohms, conductance):
    """Where a pin rests between a source behind ohms and a known conductance (S) to a level (V)."""
    siemens, level = conductance
    return (source / ohms + siemens * level) / (1 / ohms + siemens)


def predict(volts, charge, ohms, source, start_level, end_level, branches=None, conductance=None):
    """Cpred in farads, the resistor bench's CR as one edge's charge-voltage curve predicts it.

    volts and charge are the charge bench's samples over the ramp, static current removed. The pin
    is taken as that curve, driven from start_level by source through ohms, with any branches
    (from late_branches) beside it, whose own charge must already be taken off the curve
    (near_charge). source is a callable of time or a (times, values) pair from 0 s, held at its
    last value. A callable has no breakpoints to integrate between, so it should reach its end
    level well within the pin's time constant. conductance is a known resistor of the pin as
    (siemens, level), which also pulls the pin toward its level; start_level and end_level are
    then where the pin rests with the source at its first and last value, and CR is taken with
    ohms and the resistor in parallel.
    """
    edge = edge_name(start_level, end_level)
    volts, charge = finite_vectors(edge, ("pin voltage", volts), ("charge", charge))
    swing = end_level - start_level
    if not (math.isfinite(swing) and swing != 0.0):
        raise MeasureError(f"{edge}: levels {start_level:g} V to {end_level:g} V give no swing")
    if not (math.isfinite(ohms) and ohms > 0):
        raise MeasureError(f"{edge}: resistor {ohms} ohm is not a positive number")
    siemens, level = conductance or (0.0, 0.0)
    if not (math.isfinite(siemens) and siemens >= 0 and math.isfinite(level)):
        raise MeasureError(f"{edge}: known resistor of {siemens:g} S to {level:g} V is not a conductance")
    effective = ohms if siemens == 0 else 1 / (1 / ohms + siemens)

    # rise and fall both as progress from 0 toward the full swing
    sign = math.copysign(1.0, swing)
    half = abs(swing) / 2
    along = sign * (volts - start_level)
    delivered = sign * (charge - charge[0])
    if abs(along[0]) > CURVE_OFFSET * abs(swing):
        raise MeasureError(f"{edge}: charge-voltage curve starts at {volts[0]:.4g} V, off the start level "
                           f"{start_level:.4g} V")
    past = np.nonzero(along >= half)[0]
    if past.size == 0:
        raise MeasureError(f"{edge}: charge-voltage curve stops at {volts[-1]:.4g} V, short of the 50% level "
                           f"{start_level + swing / 2:.4g} V")
    along, delivered = along[:past[0] + 1], delivered[:past[0] + 1]
    back = np.nonzero(np.diff(delivered) <= 0)[0]
    if back.size:
        k = back[0] + 1
        raise MeasureError(f"{edge}: charge-voltage curve is not monotonic in charge over the first half of the "
                           f"swing, the charge turns back at {start_level + sign * along[k]:.4g} V")

    # charge at which the curve first reaches the 50% level, the end of the integration
    share = (half - along[-2]) / (along[-1] - along[-2])
    target = delivered[-2] + share * (delivered[-1] - delivered[-2])

    branches = branches or NO_BRANCHES
    farads, taus = (np.asarray(values, dtype=float) for values in (branches.farads, branches.taus))
    if farads.shape != taus.shape or not (np.all(np.isfinite(farads)) and np.all(farads >= 0)
                                          and np.all(np.isfinite(taus)) and np.all(taus > 0)):
        raise MeasureError(f"{edge}: branches need one finite capacitance of at least 0 F and one positive "
                           "time constant each")

    drive, knots, table = source_wave(edge, source)
    # until the pin reaches 50%, no branch holds more than its capacitance times half the swing
    tau = effective * (target / half + farads.sum())
    # past the source's last corner the resistor carries at least half the swing until the pin
    # reaches 50%, so the crossing comes within tau of that corner
    end = (knots[-1] if knots.size else 0.0) + HORIZON * tau
    bounds = np.unique(np.concatenate([[0.0], knots, [end]]))
    slopes = np.diff(along) / np.diff(delivered)

    pull = sign * (level - start_level)

    def flow(t, x):
        pin = np.interp(x[0], delivered, along)
        inflow = (sign * (drive(t) - start_level) - pin) / ohms + siemens * (pull - pin)
        if not taus.size:
            return [inflow]
        branch = (farads * pin - x[1:]) / taus
        return np.concatenate([[inflow - branch.sum()], branch])

    def jacobian(t, x):
        slope = slopes[min(max(np.searchsorted(delivered, x[0]) - 1, 0), slopes.size - 1)]
        matrix = np.diag(np.concatenate([[-slope / effective - slope * np.sum(farads / taus)], -1 / taus]))
        matrix[0, 1:] = 1 / taus
        matrix[1:, 0] = slope * farads / taus
        return matrix

    def middle(t, x):
        return x[0] - target
    middle.terminal = True
    middle.direction = 1

    # a branch behind a small resistance makes the system stiff, and LSODA turns to an implicit
    # method where it is
    x = np.zeros(1 + taus.size)
    scale = np.concatenate([[TOLERANCE * delivered[-1]], TOLERANCE * np.maximum(farads * half, delivered[-1])])
    method = {"method": "LSODA", "jac": jacobian} if taus.size else {"method": "DOP853"}

    # integrate between the source's breakpoints, so no solver step straddles a corner of the source
    crossing = None
    for begin, finish in zip(bounds[:-1], bounds[1:]):
        solution = solve_ivp(flow, (begin, finish), x, events=middle, rtol=TOLERANCE, atol=scale,
                             first_step=min(finish - begin, 1e-6 * tau), max_step=tau / 20, **method)
        if not solution.success:
            raise MeasureError(f"{edge}: prediction failed at {begin:g} s, {solution.message}")
        if solution.t_events[0].size:
            crossing = solution.t_events[0][0]
            break
        x = solution.y[:, -1]
    if crossing is None:
        raise MeasureError(f"{edge}: predicted pin never reaches its 50% level {start_level + swing / 2:.4g} V "
                           f"within {end:.4g} s")

    middle_source = start_level + swing / 2
    if conductance is not None:
        middle_source = (float(drive(0.0)) + float(drive(end))) / 2
    source50 = source_crossing(edge, drive, table, middle_source, crossing)
    return (crossing - source50) / (effective * math.log(2))
