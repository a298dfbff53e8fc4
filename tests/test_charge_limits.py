import numpy as np
import pytest

from imprint_pins.charge import (EdgeResult, Limits, MeasureError, NotSettled, check_agreement,
                                 measure_edge, measure_probe, residual_flow)
from imprint_pins.decks import Edges

EDGES = Edges(ramp=1e-10, window=4e-9)
SWING = 1.8
FARAD = 2e-15
THRESHOLDS = {"rise": 0.5, "fall": 0.5}
# one point a picosecond puts every edge time on the grid
TIME = np.linspace(0.0, EDGES.stop, int(round(EDGES.stop / 1e-12)) + 1)


def pin_volts(time):
    times, volts, level = [0.0], [0.0], 0.0
    for index in range(4):
        start, ramp_end, _ = EDGES.edge(index)
        times += [start, ramp_end]
        volts += [level, SWING - level]
        level = SWING - level
    times.append(EDGES.stop)
    volts.append(level)
    return np.interp(time, times, volts)


def integral(time, current):
    steps = (current[1:] + current[:-1]) / 2 * np.diff(time)
    return np.concatenate([[0.0], np.cumsum(steps)])


def rise_edge(volts, charge, currents=(0.0, 0.0), limits=None):
    return measure_edge(TIME, volts, charge, "rise", EDGES.rise, (EDGES.rise[0], EDGES.window),
                        currents, (0.0, SWING), 0.5, limits or Limits())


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


def tail(time, begin, tau=1e-9):
    """Unit charge that flows in from begin on and dies away with tau."""
    return np.where(time > begin, 1.0 - np.exp(-(time - begin) / tau), 0.0)


def tailed_charge(residual, where):
    """Capacitor charge plus a tail whose flow in the window's last quarter is the given share of the edge charge."""
    volts = pin_volts(TIME)
    begin = EDGES.rise[1] if where == "after" else EDGES.edge(1)[1]
    quarter_end = EDGES.rise[2] if where == "after" else EDGES.rise[0]
    unit = tail(TIME, begin)
    start, _, end = EDGES.rise

    flow = np.interp(quarter_end, TIME, unit) - np.interp(quarter_end - EDGES.window / 4, TIME, unit)
    gained = np.interp(end, TIME, unit) - np.interp(start, TIME, unit)
    amplitude = residual * FARAD * SWING / (flow - residual * gained)
    return volts, FARAD * volts + amplitude * unit


@pytest.mark.parametrize("where", ["after", "before"])
def test_settled_inside(where):
    volts, charge = tailed_charge(0.004, where)
    result = rise_edge(volts, charge)
    end = EDGES.rise[2] if where == "after" else EDGES.rise[0]
    assert residual_flow(TIME, charge, end, EDGES.window, 0.0) / result.q == pytest.approx(0.004, rel=1e-3)
    assert result.c > FARAD


@pytest.mark.parametrize("where", ["after", "before"])
def test_settled_past(where):
    volts, charge = tailed_charge(0.006, where)
    with pytest.raises(NotSettled, match=f"{where} the edge \\(0.60%"):
        rise_edge(volts, charge)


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
