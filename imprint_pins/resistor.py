import math
from dataclasses import dataclass

import numpy as np

from .charge import removed_charge, static_currents
from .curve import (FEMTO, MeasureError, charge_resolution, crossing_time, current_resolution, edge_name,
                    finite_vectors, probe_vectors, time_resolution)
from .decks import render
from .known import line_through, split_static

# a pin swing under this share of the source's step is read as a pin held by the cell
LEAST_SWING = 0.01

# the alias member whose own shipped capacitance sets the resistor of members that state none
ALIAS_SOURCE = "PAD"


class ResistorError(Exception):
    pass


def own_capacitance(entry):
    """fF stated in a pin's own shipped group: capacitance, else the larger of rise and fall; None without any."""
    if entry["capacitance"] is not None:
        return entry["capacitance"]
    stated = [entry[edge] for edge in ("rise", "fall") if entry[edge] is not None]
    return max(stated) if stated else None


def pad_resistors(shipped, pins, aliases, ramp):
    """Bench resistor of each pad pin, in ohms: the charge bench's ramp over the pin's own shipped capacitance.

    shipped is the pad's Shipped at the corner, aliases its alias groups as lists of (port, ohms),
    and ramp the charge bench's full ramp time in seconds. A pin that states no capacitance of its
    own, only the library default, takes the resistor of its alias group's PAD.
    """
    where = f"{shipped.path}: cell {shipped.cell}"
    members = {port: [member for member, _ in group] for group in aliases for port, _ in group}
    resistors = {}
    for pin in sorted(pins):
        if pin not in shipped.pins:
            raise ResistorError(f"{where} has no pin {pin}, so it sets no bench resistor for it")
        source = pin
        femtofarads = own_capacitance(shipped.pins[pin])
        if femtofarads is None:
            group = members.get(pin, [])
            if pin == ALIAS_SOURCE or ALIAS_SOURCE not in group or ALIAS_SOURCE not in shipped.pins:
                raise ResistorError(f"{where} pin {pin} states no capacitance of its own and has no alias "
                                    f"{ALIAS_SOURCE} to take a bench resistor from")
            source = ALIAS_SOURCE
            femtofarads = own_capacitance(shipped.pins[source])
            if femtofarads is None:
                raise ResistorError(f"{where} pin {pin} states no capacitance of its own, and neither does its "
                                    f"alias {source}, so no bench resistor can be set")
        ohms = ramp / (femtofarads * FEMTO) if femtofarads else math.inf
        if not (math.isfinite(ohms) and ohms > 0):
            taken = "" if source == pin else f" of its alias {source}"
            raise ResistorError(f"{where} pin {pin}: bench resistor {ohms:g} ohm, the ramp {ramp:g} s over "
                                f"{femtofarads:g} fF{taken}, is not a finite positive resistance")
        resistors[pin] = ohms
    return resistors


@dataclass
class ResistorEdge:
    edge: str
    cr: float
    settled: float
    t50: float
    levels: tuple


def measure_edge(time, volts, charge, source_times, span, currents, ohms, resolution=None, time_floor=None,
                 current_floor=None):
    """CR and the settled C of one resistor-bench edge.

    The window is the bench's own and fixed, and no settle rule applies to it: charge that is still
    to come at its end shows as a disagreement with the charge bench, which is what the bench is for.

    source_times is the source's (times, values) in the run's time, span is (start, step end,
    window end) and currents are the static pin currents (A, into the pin) before and after the edge.
    ohms is the resistance that drives the pin, the bench resistor in parallel with any known
    resistor of the pin. A t50 within time_floor (s) of zero and a settled charge within resolution
    (C) read as no capacitance, and the static correction of such a charge must then lie within
    resolution and current_floor (A) over the window.
    """
    resolution = charge_resolution() if resolution is None else resolution
    current_floor = current_resolution() if current_floor is None else current_floor
    start, step_end, end = span
    times, values = finite_vectors(f"edge at {start:g} s", ("source times", source_times[0]),
                                   ("source values", source_times[1]))
    source_start, source_end = np.interp([start, end], times, values)
    if source_start == source_end:
        raise MeasureError(f"edge at {start:g} s: source does not step between {start:g} and {end:g} s")
    edge = f"{edge_name(source_start, source_end)} at {start:g} s"
    if not (math.isfinite(ohms) and ohms > 0):
        raise MeasureError(f"{edge}: resistor {ohms} ohm is not a positive number")

    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{edge}: fewer than two time points between {start:g} and {end:g} s")
    if not np.all(np.isfinite(volts[inside])):
        raise MeasureError(f"{edge}: pin voltage is not a number between {start:g} and {end:g} s")
    levels = tuple(float(level) for level in np.interp([start, end], time, volts))
    swing = levels[1] - levels[0]
    step = source_end - source_start
    if swing / step < LEAST_SWING:
        raise MeasureError(f"{edge}: pin swings {swing:.4g} V against the source's {step:.4g} V "
                           f"(least {LEAST_SWING:.0%} of it, same direction)")

    level = (levels[0] + levels[1]) / 2
    try:
        crossing = crossing_time(time, volts, start, end, level)
        source50 = crossing_time(times, values, start, end, (source_start + source_end) / 2)
    except MeasureError as error:
        raise MeasureError(f"{edge}: {error}") from None
    t50 = crossing - source50
    if time_floor is None and t50 <= 0:
        raise MeasureError(f"{edge}: pin passes its 50% level {-t50:.4g} s ahead of the source")
    if time_floor is not None and t50 < -time_floor:
        raise MeasureError(f"{edge}: pin passes its 50% level {-t50:.4g} s ahead of the source, past the bench's "
                           f"time resolution of {time_floor:.4g} s")

    at = np.interp([start, crossing, end], time, charge)
    if not (np.all(np.isfinite(charge[inside])) and np.all(np.isfinite(at))):
        raise MeasureError(f"{edge}: charge is not a number between {start:g} and {end:g} s")
    current_before, current_after = currents
    correction = current_before * (crossing - start) + current_after * (end - crossing)
    q = at[2] - at[0] - correction
    settled = q / swing
    if abs(q) <= resolution:
        floor = resolution + current_floor * (end - start)
        if abs(correction) > floor:
            raise MeasureError(f"{edge}: static current correction of {abs(correction):.4g} C, past its resolution "
                               f"of {floor:.4g} C, on an edge whose charge {q:.4g} C lies within the integrator's "
                               f"resolution of {resolution:.4g} C, so the pin has a DC path")
        settled = 0.0
    elif q / swing <= 0:
        raise MeasureError(f"{edge}: charge {q:.4g} C has the wrong sign for the edge")

    cr = 0.0 if time_floor is not None and abs(t50) <= time_floor else t50 / (ohms * math.log(2))
    return ResistorEdge(edge, cr, settled, t50, levels)


def known_conductance(probe, currents, sense, where):
    """Siemens of the probe's known resistor, from the bench's own operating points.

    The pin rests where the source's current through the bench resistor meets the pin's own
    current, which is the static current plus the sense current.
    """
    levels = tuple(source - probe.ohms * (current + into)
                   for source, current, into in zip((0.0, probe.swing), currents, sense))
    siemens, _ = line_through(levels, sense, f"{where}: known resistor {probe.known.instance}")
    return siemens


def measure(job, vectors, static):
    """CR and the settled C of every probe and edge of one resistor-bench run."""
    edges = job.edges
    resolution = charge_resolution(job.options)
    current_floor = current_resolution(job.options)
    time_floor = time_resolution(job.step, edges.stop)
    rows = []
    for probe in job.probes:
        where = f"{job.cell} {probe.pin} [{probe.state}] at {job.corner.name}, resistor bench"
        extra = ["v(s{n})"] + (["v(k{n})"] if probe.known else [])
        time, volts, charge, source, *removed = probe_vectors(vectors, probe, where, extra)
        # the known resistor is solved from the operating points, whose pin currents also carry it
        siemens = known_conductance(probe, *split_static(static[probe.index]), where) if probe.known else 0.0
        (low, high), _, origin = static_currents(vectors, probe, edges, static, where)
        ohms = probe.ohms if siemens == 0 else 1 / (1 / probe.ohms + siemens)
        for edge, span, currents in (("rise", edges.rise, (low, high)), ("fall", edges.fall, (high, low))):
            try:
                result = measure_edge(time, volts, charge, (time, source), span, currents, ohms, resolution,
                                      time_floor, current_floor)
                removed_fc = removed_charge(time, removed, span) / FEMTO
            except MeasureError as error:
                raise type(error)(f"{where}: {error}") from None
            rows.append({
                "job": job.name,
                "cell": job.cell,
                "pin": probe.pin,
                "corner": job.corner.name,
                "state": probe.state,
                "edge": edge,
                "bench": "resistor",
                "c_ff": result.cr / FEMTO,
                "settled_ff": result.settled / FEMTO,
                "r_ohm": probe.ohms,
                "t50_ps": result.t50 * 1e12,
                "window_ns": edges.window * 1e9,
                "swing_v": result.levels[1] - result.levels[0],
                "known_ohm": 1 / siemens if siemens else math.nan,
                "removed_fc": removed_fc,
                "static_source": origin,
                "static_low_na": low * 1e9,
                "static_high_na": high * 1e9,
            })
    return rows


def run(job, simulate, settings):
    """One simulation over the bench's own fixed window."""
    vectors, static, ran = simulate(render(job, job.extra["models"], job.extra["section"]))
    return measure(job, vectors, static), int(ran), int(not ran)
