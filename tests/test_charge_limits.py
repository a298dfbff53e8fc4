import numpy as np
import pytest

from imprint_pins.charge import (EdgeResult, Limits, MeasureError, NotSettled, check_agreement,
                                 measure_edge, measure_probe, not_settled, settle_tail)
from imprint_pins.curve import charge_resolution, current_resolution
from imprint_pins.decks import Edges

EDGES = Edges(ramp=1e-10, window=4e-9)
SWING = 1.8
FARAD = 2e-15
THRESHOLDS = {"rise": 0.5, "fall": 0.5}
# one point a picosecond puts every edge time on the grid
TIME = np.linspace(0.0, EDGES.stop, int(round(EDGES.stop / 1e-12)) + 1)


def pin_volts(time, edges=EDGES):
    times, volts, level = [0.0], [0.0], 0.0
    for index in range(4):
        start, ramp_end, _ = edges.edge(index)
        times += [start, ramp_end]
        volts += [level, SWING - level]
        level = SWING - level
    times.append(edges.stop)
    volts.append(level)
    return np.interp(time, times, volts)


def integral(time, current):
    steps = (current[1:] + current[:-1]) / 2 * np.diff(time)
    return np.concatenate([[0.0], np.cumsum(steps)])


def rise_edge(volts, charge, currents=(0.0, 0.0), limits=None):
    return measure_edge(TIME, volts, charge, "rise", EDGES.rise, (EDGES.rise[0], EDGES.window),
                        currents, (0.0, SWING), 0.5, limits or Limits())


def fall_edge(volts, charge, currents=(0.0, 0.0), limits=None):
    return measure_edge(TIME, volts, charge, "fall", EDGES.fall, (EDGES.fall[0], EDGES.window),
                        currents, (SWING, 0.0), 0.5, limits or Limits())


def resistor_for(share):
    """Resistor to ground whose DC current is the given share of the rise's capacitor charge."""
    start, ramp_end, end = EDGES.rise
    # the correction runs from the crossing, mid-ramp, to the window's end at the full swing
    return (end - (start + ramp_end) / 2) / (share * FARAD)


def test_capacitor_alone():
    volts = pin_volts(TIME)
    rise, fall = measure_probe(TIME, volts, FARAD * volts, EDGES, SWING, THRESHOLDS, Limits(), (0.0, 0.0))
    for result in (rise, fall):
        assert result.c == pytest.approx(FARAD, rel=1e-6)
        assert result.c1 == pytest.approx(FARAD, rel=1e-6)
        assert result.c2 == pytest.approx(FARAD, rel=1e-6)
        assert result.correction == 0.0
    assert rise.q == pytest.approx(FARAD * SWING, rel=1e-6)
    assert fall.q == pytest.approx(-FARAD * SWING, rel=1e-6)
    assert rise.crossing == pytest.approx(sum(EDGES.rise[:2]) / 2, abs=1e-15)
    assert fall.crossing == pytest.approx(sum(EDGES.fall[:2]) / 2, abs=1e-15)


@pytest.mark.parametrize("share", [0.095, 0.05])
def test_correction_inside(share):
    resistance = resistor_for(share)
    volts = pin_volts(TIME)
    charge = FARAD * volts + integral(TIME, volts / resistance)
    rise, fall = measure_probe(TIME, volts, charge, EDGES, SWING, THRESHOLDS, Limits(),
                               (0.0, SWING / resistance))

    assert rise.correction == pytest.approx(share, rel=1e-3)
    assert rise.c == pytest.approx(FARAD, rel=1e-3)
    assert fall.c == pytest.approx(FARAD, rel=1e-3)


def test_correction_past():
    resistance = resistor_for(0.105)
    volts = pin_volts(TIME)
    charge = FARAD * volts + integral(TIME, volts / resistance)
    with pytest.raises(MeasureError, match="static current correction is 10.5%") as caught:
        measure_probe(TIME, volts, charge, EDGES, SWING, THRESHOLDS, Limits(), (0.0, SWING / resistance))
    assert not isinstance(caught.value, NotSettled)


def tail(time, begin, tau):
    """Unit charge that flows in from begin on and dies away with tau."""
    return np.where(time > begin, 1.0 - np.exp(-(time - begin) / tau), 0.0)


def window_end(where):
    """End of the settle window after the rise, or of the one ahead of it, and when its tail begins."""
    if where == "after":
        return EDGES.rise[2], EDGES.rise[1]
    return EDGES.rise[0], EDGES.edge(1)[1]


def tailed_charge(share, where, tau=1e-9):
    """Capacitor charge plus a tail whose charge past the window is the given share of the rise's charge."""
    volts = pin_volts(TIME)
    end, begin = window_end(where)
    unit = tail(TIME, begin, tau)
    start, _, rise_end = EDGES.rise

    beyond = np.exp(-(end - begin) / tau)
    gained = np.interp(rise_end, TIME, unit) - np.interp(start, TIME, unit)
    amplitude = share * FARAD * SWING / (beyond - share * gained)
    return volts, FARAD * volts + amplitude * unit


@pytest.mark.parametrize("where", ["after", "before"])
def test_settled_inside(where):
    volts, charge = tailed_charge(0.0049, where)
    result = rise_edge(volts, charge)
    end, _ = window_end(where)
    estimate = settle_tail(TIME, charge, end, EDGES.window, 0.0, 0.0)

    assert estimate.remaining / result.q == pytest.approx(0.0049, rel=1e-6)
    assert estimate.tau == pytest.approx(1e-9, rel=1e-6)
    assert result.c > FARAD


@pytest.mark.parametrize("where", ["after", "before"])
def test_settled_past(where):
    volts, charge = tailed_charge(0.0051, where)
    with pytest.raises(NotSettled, match=f"{where} the edge is about 0.51% .*time constant 1 ns") as caught:
        rise_edge(volts, charge)
    assert caught.value.needed == pytest.approx(2 * EDGES.window)


def rc_charge(time, volts, pin, behind, tau):
    """Charge into a capacitor at the pin and one behind a resistor, for volts linear between points."""
    inner = np.zeros_like(volts)
    steps = np.diff(time)
    slopes = np.diff(volts) / steps
    decay = np.exp(-steps / tau)
    for k in range(steps.size):
        lag = slopes[k] * tau
        inner[k + 1] = volts[k + 1] - lag + (inner[k] - volts[k] + lag) * decay[k]
    return pin * volts + behind * inner


def ramp_grid(edges, window_points=4000, ramp_points=100):
    """Time points dense on the ramps and sparse in the settle windows."""
    pieces = []
    for index in range(4):
        start, ramp_end, _ = edges.edge(index)
        pieces.append(np.linspace(start - edges.window, start, window_points, endpoint=False))
        pieces.append(np.linspace(start, ramp_end, ramp_points, endpoint=False))
    pieces.append(np.linspace(edges.fall[1], edges.stop, window_points + 1))
    return np.concatenate(pieces)


def test_microsecond_tail():
    pin = behind = 100e-15
    volts = pin_volts(TIME)
    charge = rc_charge(TIME, volts, pin, behind, 1e-6)
    with pytest.raises(NotSettled, match="time constant 1000 ns") as caught:
        measure_probe(TIME, volts, charge, EDGES, SWING, THRESHOLDS, Limits(), (0.0, 0.0))
    needed = caught.value.needed
    assert 4e-6 < needed < 6e-6

    edges = Edges(ramp=EDGES.ramp, window=needed)
    time = ramp_grid(edges)
    volts = pin_volts(time, edges)
    charge = rc_charge(time, volts, pin, behind, 1e-6)
    rise, fall = measure_probe(time, volts, charge, edges, SWING, THRESHOLDS, Limits(), (0.0, 0.0))
    assert rise.c == pytest.approx(pin + behind, rel=0.01)
    assert fall.c == pytest.approx(pin + behind, rel=0.01)


def test_leak_settles():
    farad, resistance = 100e-15, 20e6
    volts = pin_volts(TIME)
    charge = farad * volts + integral(TIME, volts / resistance)
    rise, fall = measure_probe(TIME, volts, charge, EDGES, SWING, THRESHOLDS, Limits(),
                               (0.0, SWING / resistance))

    assert rise.c == pytest.approx(farad, rel=1e-3)
    assert fall.c == pytest.approx(farad, rel=1e-3)
    assert 0 < rise.correction < Limits().correction


def steady_charge(share):
    """Capacitor charge plus a constant current, not in the static currents, whose flow in a quarter
    window is the given share of the rise's charge."""
    volts = pin_volts(TIME)
    start, _, end = EDGES.rise
    quarter = EDGES.window / 4
    current = share * FARAD * SWING / (quarter - share * (end - start))
    return volts, FARAD * volts + current * TIME


def test_steady_flow_under_floor():
    volts, charge = steady_charge(0.00049)
    result = rise_edge(volts, charge)
    assert result.c > FARAD


def test_steady_flow_over_floor():
    # on this grid the two flows come out equal to the last bit; a ratio a rounding under one
    # would read as a tail of milliseconds
    volts, charge = steady_charge(0.00051)
    with pytest.raises(NotSettled, match="does not die away \\(0.051% .* against 0.051%") as caught:
        rise_edge(volts, charge)
    assert caught.value.needed == pytest.approx(2 * EDGES.window, rel=1e-9)


def test_flow_turns_round():
    volts = pin_volts(TIME)
    _, _, end = EDGES.rise
    quarter = EDGES.window / 4
    # a tenth of a percent in, then the same out
    step = 0.001 * FARAD * SWING
    bump = np.interp(TIME, [end - 2 * quarter, end - quarter, end], [0.0, step, 0.0])
    message = "after the edge does not die away \\(-0.1% .* against 0.1%"
    with pytest.raises(NotSettled, match=message) as caught:
        rise_edge(volts, FARAD * volts + bump)
    assert caught.value.needed == pytest.approx(2 * EDGES.window, rel=1e-9)


def window_needed(charge, q, where):
    end, _ = window_end(where)
    limits = Limits()
    estimate = settle_tail(TIME, charge, end, EDGES.window, 0.0, limits.settle * abs(q) / 10)
    assert estimate.remaining > limits.settle * abs(q)
    return not_settled("rise", where, estimate, q, EDGES.window, limits).needed


@pytest.mark.parametrize("worse", ["before", "after"])
def test_worse_window(worse):
    volts = pin_volts(TIME)
    _, ahead = window_end("before")
    _, behind = window_end("after")
    # amounts past the window of 5% and 1% of the capacitor's charge, with 2 ns and 1 ns
    if worse == "before":
        tails = [(ahead, 2e-9, 0.05 / np.exp(-2.0)), (behind, 1e-9, 0.01 / np.exp(-4.0))]
    else:
        tails = [(ahead, 1e-9, 0.01 / np.exp(-4.0)), (behind, 2e-9, 0.05 / np.exp(-2.0))]
    charge = FARAD * volts
    for begin, tau, amplitude in tails:
        charge = charge + amplitude * FARAD * SWING * tail(TIME, begin, tau)
    start, _, end = EDGES.rise
    q = np.interp(end, TIME, charge) - np.interp(start, TIME, charge)
    needs = {where: window_needed(charge, q, where) for where in ("before", "after")}
    other = "after" if worse == "before" else "before"
    assert needs[worse] > needs[other] >= 2 * EDGES.window

    with pytest.raises(NotSettled, match=f"{worse} the edge") as caught:
        rise_edge(volts, charge)
    assert caught.value.needed == pytest.approx(needs[worse], rel=1e-9)


@pytest.mark.parametrize("worse", ["rise", "fall"])
def test_worse_edge(worse):
    volts = pin_volts(TIME)
    _, ahead = window_end("before")
    # the tail ahead of the rise must be settled again by the end of the rise's own window
    rise_tail = (ahead, 2e-9, 0.0025 * np.exp(2.6) / np.exp(-2.0))
    fall_tau, fall_share = (2e-9, 0.05) if worse == "fall" else (1.5e-9, 0.054)
    beyond = np.exp(-EDGES.window / fall_tau)
    fall_tail = (EDGES.fall[1], fall_tau, -fall_share / (beyond - fall_share * (1 - beyond)))
    charge = FARAD * volts
    for begin, tau, amplitude in (rise_tail, fall_tail):
        charge = charge + amplitude * FARAD * SWING * tail(TIME, begin, tau)

    errors = {}
    for edge, measure in (("rise", rise_edge), ("fall", fall_edge)):
        with pytest.raises(NotSettled, match=f"{edge}: charge still to come") as caught:
            measure(volts, charge)
        errors[edge] = caught.value
    other = "fall" if worse == "rise" else "rise"
    assert errors[worse].needed > errors[other].needed > 2 * EDGES.window

    with pytest.raises(NotSettled) as caught:
        measure_probe(TIME, volts, charge, EDGES, SWING, THRESHOLDS, Limits(), (0.0, 0.0))
    assert str(caught.value) == str(errors[worse])
    assert caught.value.needed == errors[worse].needed


@pytest.mark.parametrize("place", [-1.3e-9, 0.03e-9, 2.7e-9])
def test_charge_not_a_number(place):
    volts = pin_volts(TIME)
    charge = FARAD * volts
    # ahead of the rise, on its ramp, and in the window after it
    charge[np.searchsorted(TIME, EDGES.rise[0] + place)] = np.nan
    with pytest.raises(MeasureError, match="not a number") as caught:
        rise_edge(volts, charge)
    assert not isinstance(caught.value, NotSettled)


@pytest.mark.parametrize("where", ["before", "after"])
def test_window_too_short(where):
    volts = pin_volts(TIME)
    start, ramp_end, end = EDGES.rise
    span, before = (start, ramp_end, end), (start, EDGES.window)
    if where == "before":
        before = (start, 0.5e-12)
    else:
        span = (start, ramp_end, ramp_end + 0.5e-12)
    with pytest.raises(MeasureError, match="fewer than two time points") as caught:
        measure_edge(TIME, volts, FARAD * volts, "rise", span, before, (0.0, 0.0), (0.0, SWING), 0.5,
                     Limits())
    assert not isinstance(caught.value, NotSettled)


def test_window_past_the_run():
    kept = TIME <= EDGES.stop - 1e-9
    volts = pin_volts(TIME)[kept]
    with pytest.raises(MeasureError, match="outside the run") as caught:
        measure_probe(TIME[kept], volts, FARAD * volts, EDGES, SWING, THRESHOLDS, Limits(), (0.0, 0.0))
    assert not isinstance(caught.value, NotSettled)


def edge_result(edge, farad):
    return EdgeResult(edge, farad, farad, farad, farad * SWING, 0.0, 0.0)


@pytest.mark.parametrize("larger", ["rise", "fall"])
def test_agreement_inside(larger):
    small = FARAD * (1 - 0.0095)
    rise = edge_result("rise", FARAD if larger == "rise" else small)
    fall = edge_result("fall", FARAD if larger == "fall" else small)
    assert check_agreement(rise, fall, Limits()) == pytest.approx(0.0095)


@pytest.mark.parametrize("larger", ["rise", "fall"])
def test_agreement_past(larger):
    small = FARAD * (1 - 0.0105)
    rise = edge_result("rise", FARAD if larger == "rise" else small)
    fall = edge_result("fall", FARAD if larger == "fall" else small)
    with pytest.raises(MeasureError, match="differ by 1.05%"):
        check_agreement(rise, fall, Limits())


def test_agreement_through_probe():
    volts = pin_volts(TIME)
    # a charge step on the rise's ramp alone makes the rise 1.05% larger than the fall
    extra = 0.0105 / (1 - 0.0105) * FARAD * SWING * np.clip((TIME - EDGES.rise[0]) / EDGES.ramp, 0.0, 1.0)
    with pytest.raises(MeasureError, match="differ by 1.05%"):
        measure_probe(TIME, volts, FARAD * volts + extra, EDGES, SWING, THRESHOLDS, Limits(), (0.0, 0.0))


def test_wrong_sign():
    volts = pin_volts(TIME)
    with pytest.raises(MeasureError, match="wrong sign"):
        rise_edge(volts, -FARAD * volts)
    with pytest.raises(MeasureError, match="wrong sign"):
        measure_edge(TIME, volts, -FARAD * volts, "fall", EDGES.fall, (EDGES.fall[0], EDGES.window),
                     (0.0, 0.0), (SWING, 0.0), 0.5, Limits())


def test_charge_split_at_threshold():
    volts = pin_volts(TIME)
    half = SWING / 2
    # the capacitor doubles above half the swing
    charge = np.where(volts <= half, FARAD * volts, FARAD * half + 2 * FARAD * (volts - half))
    rise, fall = measure_probe(TIME, volts, charge, EDGES, SWING, THRESHOLDS, Limits(), (0.0, 0.0))

    assert rise.c1 == pytest.approx(FARAD, rel=5e-3)
    assert rise.c2 == pytest.approx(2 * FARAD, rel=5e-3)
    assert fall.c1 == pytest.approx(2 * FARAD, rel=5e-3)
    assert fall.c2 == pytest.approx(FARAD, rel=5e-3)
    assert rise.c == pytest.approx(1.5 * FARAD, rel=5e-3)
    assert fall.c == pytest.approx(1.5 * FARAD, rel=5e-3)


@pytest.mark.xfail(strict=True, reason="a tail slower than exponential passes the geometric estimate; "
                                       "listed as imprint-pins:review:scale_free_tail")
def test_logarithmic_tail():
    # charge that keeps coming as the log of time, like subthreshold charging of a floating node,
    # until a thousand windows have passed: 4.5% of the edge's charge lies beyond the window, while
    # the last two quarters look like an exponential with 0.46% still to come
    volts = pin_volts(TIME)
    start, ramp_end, end = EDGES.rise
    share = 0.0065
    elapsed = np.clip(TIME - ramp_end, 0.0, None)
    late = share * FARAD * SWING * np.log1p(elapsed / 1e-12)
    beyond = share * FARAD * SWING * (np.log1p(1000 * EDGES.window / 1e-12) - np.log1p(EDGES.window / 1e-12))
    assert beyond / (FARAD * SWING) > 0.04

    with pytest.raises(NotSettled):
        rise_edge(volts, FARAD * volts + late)


# an edge within the integrator's resolution

RESOLUTION = Limits().resolution


def test_resolution_from_vntol():
    # 1 uV on a node that counts pC, read twice
    assert RESOLUTION == pytest.approx(2e-18)
    assert Limits(resolution=charge_resolution("method=gear vntol=1n")).resolution == pytest.approx(2e-21)
    assert current_resolution("abstol=1e-15 gmin=1e-10") == pytest.approx(1e-15)
    assert current_resolution("method=gear") == pytest.approx(1e-12)


@pytest.mark.parametrize("options", ["vntol=fast", "vntol=0", "vntol=-1e-6"])
def test_resolution_garbled(options):
    with pytest.raises(MeasureError, match="vntol"):
        charge_resolution(options)


def charge_steps(rise, fall):
    """Charge that steps by rise over the measured rise's ramp and by fall over the fall's."""
    return (rise * np.clip((TIME - EDGES.rise[0]) / EDGES.ramp, 0.0, 1.0)
            + fall * np.clip((TIME - EDGES.fall[0]) / EDGES.ramp, 0.0, 1.0))


@pytest.mark.parametrize("share", [0.99, -0.99, 0.0])
def test_no_charge_reads_zero(share):
    volts = pin_volts(TIME)
    charge = charge_steps(share * RESOLUTION, -share * RESOLUTION)
    rise, fall = measure_probe(TIME, volts, charge, EDGES, SWING, THRESHOLDS, Limits(), (0.0, 0.0))
    for result in (rise, fall):
        assert result.floor
        assert (result.c, result.c1, result.c2) == (0.0, 0.0, 0.0)
    assert rise.q == pytest.approx(share * RESOLUTION, abs=1e-30)


def test_charge_just_past_the_floor_of_the_wrong_sign():
    volts = pin_volts(TIME)
    with pytest.raises(MeasureError, match="rise: charge -2.02e-18 C has the wrong sign"):
        rise_edge(volts, charge_steps(-1.01 * RESOLUTION, 0.0))


def test_charge_just_past_the_floor_is_a_capacitance():
    result = rise_edge(pin_volts(TIME), charge_steps(1.01 * RESOLUTION, 0.0))
    assert not result.floor
    assert result.c == pytest.approx(1.01 * RESOLUTION / SWING, rel=1e-6)


@pytest.mark.parametrize("empty", ["rise", "fall"])
def test_agreement_with_one_edge_past_the_floor(empty):
    # one edge within the resolution and the other just past it
    rise, fall = (0.99, -1.01) if empty == "rise" else (1.01, -0.99)
    volts = pin_volts(TIME)
    with pytest.raises(MeasureError, match=f"{empty} charge .* lies within the integrator's resolution of 2e-18 C, but"):
        measure_probe(TIME, volts, charge_steps(rise * RESOLUTION, fall * RESOLUTION), EDGES, SWING, THRESHOLDS,
                      Limits(), (0.0, 0.0))


def test_agreement_of_two_empty_edges():
    rise = EdgeResult("rise", 0.0, 0.0, 0.0, 1e-19, float("nan"), 0.0, floor=True)
    fall = EdgeResult("fall", 0.0, 0.0, 0.0, -1e-19, float("nan"), 0.0, floor=True)
    assert check_agreement(rise, fall, Limits()) == 0.0


@pytest.mark.parametrize("share, fails", [(0.99, False), (1.01, True)])
def test_correction_floor_of_an_empty_edge(share, fails):
    # a steady current whose charge over the edge's span is the given share of what the bench can't resolve
    start, _, end = EDGES.rise
    limits = Limits()
    current = share * limits.correction_floor(end - start) / (end - start)
    volts = pin_volts(TIME)
    charge = current * TIME
    if fails:
        with pytest.raises(MeasureError, match="rise: static current correction of .* past its resolution .* DC path"):
            rise_edge(volts, charge, currents=(current, current))
        return
    result = rise_edge(volts, charge, currents=(current, current))
    assert result.floor and result.c == 0.0
