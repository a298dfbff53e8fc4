import math
import re

import numpy as np
import pytest

from conftest import ROOT, require_pdk, write_config
from imprint_pins import config as configuration
from imprint_pins.compare import bench_gate
from imprint_pins.config import ConfigError
from imprint_pins.curve import MeasureError, divider_level, predict
from imprint_pins.decks import render
from imprint_pins.known import KnownResistor, line_through, sense_copy, split_static
from imprint_pins.netlists import NetlistError
from imprint_pins.resistor import measure_edge
from imprint_pins.runner import RunError, characterise, prepare, simulate

IO_HEADER = ROOT / "tests" / "fixtures" / "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.cut.lib"
CASES = ROOT / "tests" / "cases" / "cap_known.spice"
DECLARED = {"pin": "A", "instance": "xk", "terminal": "SUPPLY", "reason": "a 5 kohm pull-up to VDDIO"}
XRES = "sky130_fd_io__top_xres4v2"
SENSE = "vimprint_xweakpullup_q0"

FARAD = 100e-15
KNOWN = 5e3
BENCH = 1e3
SWING = 3.3


def known_cell(name, declared=DECLARED):
    cell = {"name": name, "netlist": str(CASES), "inputs": ["A"], "outputs": {},
            "related_power_pin": "VDDIO", "related_ground_pin": "VSSIO"}
    if declared is not None:
        cell["known_resistor"] = declared
    return cell


def both_benches(folder, name, declared=DECLARED):
    return write_config(folder, [known_cell(name, declared)], run=name, liberty=IO_HEADER,
                        benches=["charge", "resistor"], resistor={"ohms": BENCH})


def rows_of(frame):
    return {(row.bench, row.edge): row for row in frame.itertuples()}


# the divider and the prediction

def test_rest_level_by_hand():
    # 5 kohm to 3.3 V and 1 kohm from the source: 3.3 V x 1/6 with the source at 0
    assert divider_level(0.0, BENCH, (1 / KNOWN, SWING)) == pytest.approx(0.55)
    assert divider_level(SWING, BENCH, (1 / KNOWN, SWING)) == pytest.approx(SWING)


def test_conductance_from_two_levels():
    # 0.66 mA into the pin at 0 V, none at 3.3 V
    siemens, level = line_through((0.0, SWING), (-SWING / KNOWN, 0.0), "case")
    assert siemens == pytest.approx(1 / KNOWN)
    assert level == pytest.approx(SWING)


@pytest.mark.parametrize("sense", [(0.0, 0.0), (1e-4, -1e-4), (math.nan, 0.0)])
def test_conductance_garbled(sense):
    with pytest.raises(MeasureError, match="case: .*conductance"):
        line_through((0.0, SWING), sense, "case")


@pytest.mark.parametrize("values, expected", [((1.0, 2.0), ((1.0, 2.0), None)),
                                              ((1.0, 2.0, 3.0, 4.0), ((1.0, 2.0), (3.0, 4.0)))])
def test_static_split(values, expected):
    assert split_static(values) == expected


def test_static_garbled():
    with pytest.raises(MeasureError, match="neither a pair nor a pair with its sense currents"):
        split_static((1.0, 2.0, 3.0))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_prediction_with_known_resistor(edge):
    # a linear capacitor's curve from the charge bench, taken from where the resistor bench rests
    source = (0.0, SWING) if edge == "rise" else (SWING, 0.0)
    rest = [divider_level(level, BENCH, (1 / KNOWN, SWING)) for level in source]
    volts = np.linspace(rest[0], rest[1], 2001)
    cpred = predict(volts, FARAD * volts, BENCH, ([0.0, 1e-12], list(source)), *rest,
                    conductance=(1 / KNOWN, SWING))
    assert cpred == pytest.approx(FARAD, rel=0.005)


def exponential_edge(edge, ohms, siemens, level):
    """Resistor-bench vectors of a linear capacitor driven through ohms with a known conductance beside it."""
    start, window = 1e-6, 1e-6
    span = (start, start + 1e-12, start + window)
    time = np.unique(np.concatenate([np.linspace(0.0, start, 50), start + np.geomspace(1e-16, window, 20000)]))
    source = (0.0, SWING) if edge == "rise" else (SWING, 0.0)
    rest = [divider_level(value, ohms, (siemens, level)) for value in source]
    tau = FARAD / (1 / ohms + siemens)

    # a step response from the middle of the source's 1 ps ramp stands for the ramp's own response
    volts = rest[0] + (rest[1] - rest[0]) * -np.expm1(-np.clip(time - start - 0.5e-12, 0.0, None) / tau)
    wave = (np.array([0.0, start, span[1], span[2]]), np.array([source[0], source[0], source[1], source[1]]))
    return time, volts, FARAD * volts, wave, span, (0.0, 0.0), tau


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_resistor_bench_in_parallel(edge):
    time, volts, charge, wave, span, currents, tau = exponential_edge(edge, BENCH, 1 / KNOWN, SWING)
    effective = 1 / (1 / BENCH + 1 / KNOWN)
    result = measure_edge(time, volts, charge, wave, span, currents, effective)

    assert result.levels == pytest.approx((0.55, SWING) if edge == "rise" else (SWING, 0.55), abs=1e-9)
    assert result.t50 == pytest.approx(tau * math.log(2), rel=1e-3)
    assert result.cr == pytest.approx(FARAD, rel=1e-3)
    assert result.settled == pytest.approx(FARAD, rel=1e-9)
    assert measure_edge(time, volts, charge, wave, span, currents, BENCH).cr == pytest.approx(FARAD * effective / BENCH,
                                                                                             rel=1e-3)


# the netlist copy

def write_case(folder, text):
    path = folder / "cell.spice"
    path.write_text(text)
    return path


CASE_TEXT = """* a pin beside a known resistor
.subckt top A VDDIO VSSIO
c1 A VSSIO 100f
xk A VDDIO known
.ends
.subckt known PIN SUPPLY
r1 PIN SUPPLY 5k
.ends
"""


def test_sense_in_series_on_the_supply_side(tmp_path):
    path = write_case(tmp_path, CASE_TEXT)
    sense_copy(path, "top", [KnownResistor("A", "xk", "SUPPLY", "pull-up")])
    lines = path.read_text().splitlines()

    assert lines[2] == "vimprint_xk VDDIO imprint_xk 0"
    assert "xk A imprint_xk known" in lines
    assert lines[lines.index(".subckt known PIN SUPPLY") + 1] == "r1 PIN SUPPLY 5k"


@pytest.mark.parametrize("known, words", [
    (KnownResistor("A", "xmissing", "SUPPLY", "on"), "top has no instance xmissing"),
    (KnownResistor("A", "xk", "NOPE", "on"), "known, called by xk, has no terminal NOPE"),
    (KnownResistor("A", "c1", "SUPPLY", "on"), "c1 is not a subcircuit instance"),
    (KnownResistor("B", "xk", "SUPPLY", "on"), "xk does not meet pin B on any other terminal"),
    (KnownResistor("A", "xk", "PIN", "on"), "xk does not meet pin A on any other terminal"),
    (KnownResistor("A", "xinner", "SUPPLY", "on"), "terminal SUPPLY of xinner meets net inner, which is not a port"),
])
def test_declaration_against_the_netlist(tmp_path, known, words):
    path = write_case(tmp_path, CASE_TEXT.replace("c1 A VSSIO 100f", "c1 A VSSIO 100f\nxinner A inner known"))
    before = path.read_text()
    with pytest.raises(NetlistError, match=re.escape(words)):
        sense_copy(path, "top", [known])
    assert path.read_text() == before


def test_resistor_of_an_undefined_subcircuit(tmp_path):
    path = write_case(tmp_path, CASE_TEXT.replace(".subckt known PIN SUPPLY\nr1 PIN SUPPLY 5k\n.ends\n", ""))
    with pytest.raises(NetlistError, match="xk calls known, which the netlist does not define"):
        sense_copy(path, "top", [KnownResistor("A", "xk", "SUPPLY", "on")])


@pytest.mark.parametrize("change, words", [
    ({"instance": "xmissing"}, "has no instance xmissing"),
    ({"terminal": "NOPE"}, "known_5k, called by xk, has no terminal NOPE"),
])
def test_declaration_stops_the_run(tmp_path, change, words):
    config = both_benches(tmp_path, "cap_known", {**DECLARED, **change})
    with pytest.raises(NetlistError, match=re.escape(words)):
        prepare(config)


def test_declaration_on_a_pin_the_cell_lacks(tmp_path):
    config = both_benches(tmp_path, "cap_known", {**DECLARED, "pin": "B"})
    with pytest.raises(RunError, match="a known resistor is declared on B, which is not an input"):
        prepare(config)


@pytest.mark.parametrize("declared, words", [
    ({"pin": "A", "instance": "xk", "terminal": "SUPPLY"}, "known_resistor entry 1 gives no reason"),
    ("xk", "known_resistor is not a table or a list of tables"),
])
def test_declaration_garbled_in_the_configuration(tmp_path, declared, words):
    with pytest.raises(ConfigError, match=words):
        write_config(tmp_path, [known_cell("cap_known", declared)], liberty=IO_HEADER)


# the decks of xres4v2 TIE_WEAK_HI_H

def xres_config(folder):
    text = "\n".join([
        'run = "tie_weak"',
        'kit = "$PDK_ROOT/sky130A"',
        'models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"',
        'lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"',
        'netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"',
        'benches = ["charge", "resistor"]',
        f'build = "{folder / "build"}"',
        "",
        "[[corner]]",
        'name = "tt"',
        'process = "tt"',
        'liberty = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"',
        "",
        "[[pad]]",
        f'name = "{XRES}"',
        'netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice"',
        'lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/lef/sky130_fd_io.lef"',
        f'liberty = {{ tt = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/lib/{XRES}_tt_tt_025C_1v80_3v30.lib" }}',
        'pins = ["TIE_WEAK_HI_H", "PULLUP_H"]',
        "job_size = 1",
    ])
    path = folder / "tie_weak.toml"
    path.write_text(text + "\n")
    return configuration.load(path, root=ROOT)


def top_block(text):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {XRES}"))
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return lines[start:end + 1]


def test_tie_weak_decks(tmp_path):
    require_pdk()
    jobs = prepare(xres_config(tmp_path))
    tie = [job for job in jobs if job.probes[0].pin == "TIE_WEAK_HI_H"]
    assert sorted(job.bench for job in tie) == ["charge", "resistor"]
    assert tie[0].extra["pad"].known[0].supply == "VDDIO"

    for job in jobs:
        block = top_block(job.netlist.read_text())
        weak = [line for line in block if line.split()[0].lower() == "xweakpullup_q0"]
        if job not in tie:
            assert weak == ["Xweakpullup_q0 TIE_WEAK_HI_H VDDIO VSSD sky130_fd_io__xres_wpu"]
            assert not any(SENSE in line for line in block)
            continue
        assert f"{SENSE} VDDIO imprint_xweakpullup_q0 0" in block
        assert weak == ["Xweakpullup_q0 TIE_WEAK_HI_H imprint_xweakpullup_q0 VSSD sky130_fd_io__xres_wpu"]

        deck = render(job, job.extra["models"], job.extra["section"]).splitlines()
        sensed = f"v.x1.{SENSE}"
        assert f"f1 0 q1 v1 -1e12" in deck
        assert f"fk1 0 q1 {sensed} 1e12" in deck
        assert f"fr1 0 k1 {sensed} -1e12" in deck
        assert deck.count(f"let s1 = i(v1) - i({sensed})") == 2
        assert deck.count(f"let k1 = i({sensed})") == 2
        assert {'echo "sense low 1 $&k1"', 'echo "sense high 1 $&k1"'} <= set(deck)
        assert any(line.startswith("write ") and "v(k1)" in line.split() for line in deck)
        assert ".ic v(q1)=0 v(k1)=0" in deck


# through ngspice

def test_capacitor_beside_known_resistor(tmp_path):
    require_pdk()
    _, frame = characterise(both_benches(tmp_path, "cap_known"), log=lambda text: None)
    rows = rows_of(frame)

    for edge in ("rise", "fall"):
        charge, resistor = rows["charge", edge], rows["resistor", edge]
        for value in (charge.c_ff, charge.c1_ff, charge.c2_ff, charge.cpred_ff, resistor.c_ff, resistor.settled_ff):
            assert value == pytest.approx(100.0, rel=0.01), edge
        assert charge.known_ohm == pytest.approx(KNOWN, rel=1e-6)
        assert resistor.known_ohm == pytest.approx(KNOWN, rel=1e-6)

        # the pin rests at 0.55 V with the source low, so the resistor bench swings 2.75 V
        assert abs(resistor.swing_v) == pytest.approx(SWING - 0.55, rel=1e-6)

    # the charge removed on the rise is the ramp's own, and on the fall the whole window at 0 V
    ramp, window = ramp_and_window(frame)
    assert rows["charge", "rise"].removed_fc == pytest.approx(-SWING / KNOWN * ramp / 2 / 1e-15, rel=0.01)
    assert rows["charge", "fall"].removed_fc == pytest.approx(-SWING / KNOWN * (ramp / 2 + window) / 1e-15, rel=0.01)
    assert bench_gate(frame)["passed"].all()


def ramp_and_window(frame):
    """The charge bench's ramp and settle window, the window being 40 ramps unless it grew."""
    window = float(frame[frame.bench == "charge"]["window_ns"].iloc[0]) * 1e-9
    return window / 40, window


def test_undeclared_resistor_is_a_dc_path(tmp_path):
    require_pdk()
    config = both_benches(tmp_path, "cap_known_flat", declared=None)
    with pytest.raises(RunError, match=r"rise: static current correction is \d+(\.\d+)?% of the charge"):
        characterise(config, log=lambda text: None)


# 660 kohm and 690 kohm of leak beside 100 fF carry 10.23% and 9.78% of the rise's charge as static current
@pytest.mark.parametrize("name, share", [("cap_known_leak_over", 6.75e-9 / (660e3 * FARAD)),
                                         ("cap_known_leak_under", 6.75e-9 / (690e3 * FARAD))])
def test_leak_beside_known_resistor(tmp_path, name, share):
    require_pdk()
    config = both_benches(tmp_path, name)
    if share > config["charge"]["correction_limit"]:
        with pytest.raises(RunError, match=r"rise: static current correction is 10\.2% of the charge \(limit 10%\)"):
            characterise(config, log=lambda text: None)
        return
    _, frame = characterise(config, log=lambda text: None)
    rows = rows_of(frame)
    assert rows["charge", "rise"].correction_pct == pytest.approx(100 * share, abs=0.01)
    for edge in ("rise", "fall"):
        assert rows["charge", edge].c_ff == pytest.approx(100.0, rel=0.01)


def test_resistor_alone_reads_no_capacitance(tmp_path):
    require_pdk()
    _, frame = characterise(both_benches(tmp_path, "known_only"), log=lambda text: None)

    for column in ("c_ff", "c1_ff", "c2_ff", "cpred_ff"):
        assert (frame[frame.bench == "charge"][column] == 0.0).all(), column
    for column in ("c_ff", "settled_ff"):
        assert (frame[frame.bench == "resistor"][column] == 0.0).all(), column
    assert frame["known_ohm"].to_numpy() == pytest.approx(KNOWN, rel=1e-6)
    assert bench_gate(frame)["passed"].all()


def test_sense_line_missing(tmp_path):
    require_pdk()
    job = prepare(both_benches(tmp_path, "cap_known"))[0]
    deck = render(job, job.extra["models"], job.extra["section"])
    assert 'echo "sense low 1 $&k1"' in deck
    with pytest.raises(RunError, match="no sense low current for probe 1"):
        simulate(job.extra["folder"], deck.replace('echo "sense low 1 $&k1"', ""), job.probes)
