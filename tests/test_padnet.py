import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT, require_pdk
from imprint_pins.corners import read_header
from imprint_pins.netlists import (ESD_DEVICE, NetlistError, esd_model_copy, instance_target, read_hierarchy,
                                   without_unit_multiplier, write_pad_copy)
from imprint_pins.runner import SPICEINIT

CASES = ROOT / "tests" / "cases"
IO_HEADER = ROOT / "tests" / "fixtures" / "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.cut.lib"
FAILURE = re.compile(r"\berror\b|could not find|timestep too small|singular matrix|no convergence", re.I)


def kit(relative):
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / relative


def models():
    return kit("libs.tech/combined/sky130.lib.spice")


def pad_netlist():
    return kit("libs.ref/sky130_fd_io/spice/sky130_fd_io.spice")


def ngspice(folder, deck):
    """Exit code and printed text of one batch run, one thread."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=600)
    return result.returncode, result.stdout + result.stderr


def printed(text, vector):
    match = re.search(rf"^{re.escape(vector)} = (\S+)", text, re.M)
    assert match, f"{vector} not printed:\n{text[-2000:]}"
    return float(match.group(1))


def subckt_names(text):
    return [line.split()[1] for line in text.splitlines() if line.split()[:1] and line.split()[0].lower() == ".subckt"]


# read_hierarchy

@pytest.mark.parametrize("case", ["pad_tree.spice", "pad_tree_reversed.spice"])
def test_hierarchy_callees_first(case):
    text, ports = read_hierarchy(CASES / case, "pad_top")

    assert subckt_names(text) == ["pad_leaf", "pad_middle", "pad_top"]
    assert ports == ["PAD", "OUT", "VGND", "VPWR"]
    assert "XN1 OUT IN VGND VGND sky130_fd_pr__nfet_g5v0d10v5 m=1 w=3.0 l=0.5 mult=1" in text.splitlines()
    assert "pad_spare" not in text


def test_hierarchy_of_a_middle_cell():
    text, ports = read_hierarchy(CASES / "pad_tree.spice", "PAD_MIDDLE")
    assert subckt_names(text) == ["pad_leaf", "pad_middle"]
    assert ports == ["IN", "OUT", "VGND", "VPWR"]


def test_instance_target():
    assert instance_target("XI1 a b pad_leaf w={2 * 3} l = 1") == "pad_leaf"
    assert instance_target("XI364<1> out_h_n XRES_H_N VSSD VDDIO_Q sky130_fd_io__hvsbt_inv_x4") == \
        "sky130_fd_io__hvsbt_inv_x4"
    with pytest.raises(NetlistError, match="no subcircuit name"):
        instance_target("XI1 w=1")


def test_hierarchy_missing_subckt_named():
    with pytest.raises(NetlistError, match="pad_absent, called in pad_top, is defined nowhere"):
        read_hierarchy(CASES / "pad_missing.spice", "pad_top")


@pytest.mark.parametrize("case", ["pad_unclosed.spice", "pad_unclosed_next.spice"])
def test_hierarchy_unclosed_subckt(case):
    with pytest.raises(NetlistError, match="subcircuit pad_leaf from line .* has no .ends"):
        read_hierarchy(CASES / case, "pad_top")


def test_hierarchy_orphan_continuation():
    with pytest.raises(NetlistError, match="pad_orphan.spice:1: continuation line with no statement above it"):
        read_hierarchy(CASES / "pad_orphan.spice", "pad_top")


def test_hierarchy_loop():
    with pytest.raises(NetlistError, match="pad_top calls itself"):
        read_hierarchy(CASES / "pad_loop.spice", "pad_top")


def test_hierarchy_missing_top_and_file():
    with pytest.raises(NetlistError, match="no subcircuit nokit"):
        read_hierarchy(CASES / "pad_tree.spice", "nokit")
    with pytest.raises(NetlistError, match="no such netlist"):
        read_hierarchy(CASES / "nokit.spice", "pad_top")


# esd_model_copy

def kit_block(path, device):
    lines = path.read_text().splitlines()
    first = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", device])
    last = next(i for i in range(first, len(lines)) if lines[i].split()[:2] == [".ends", device])
    return lines[first:last + 1]


def test_esd_copy_opens_width_bin(tmp_path):
    require_pdk()
    copy = esd_model_copy(models(), "tt", tmp_path / "esd.spice")
    lines = copy.read_text().splitlines()
    source = kit("libs.tech/combined/continuous/models_fet.spice")

    assert lines[0].startswith(f"* {ESD_DEVICE} from {source} (section tt of {models()})")
    ours, theirs = lines[1:], kit_block(source, ESD_DEVICE)
    assert len(ours) == len(theirs)
    changed = [(a, b) for a, b in zip(ours, theirs) if a != b]
    assert changed == [("+ lmin = 5.45e-07 lmax = 1.05e-06 wmin = 0 wmax = 1.05e-04",
                        "+ lmin = 5.45e-07 lmax = 1.05e-06 wmin = 17.495e-06 wmax = 1.05e-04")]
    assert re.findall(r"\bwmin\s*=\s*(\S+)", "\n".join(ours), re.I) == ["0"]


def test_esd_copy_missing_device_or_section(tmp_path):
    require_pdk()
    with pytest.raises(NetlistError, match="section tt defines no subcircuit nokit"):
        esd_model_copy(models(), "tt", tmp_path / "esd.spice", device="nokit")
    with pytest.raises(NetlistError, match="no .lib section nokit"):
        esd_model_copy(models(), "nokit", tmp_path / "esd.spice")
    assert not (tmp_path / "esd.spice").exists()


def test_bin_copy_card_inside(tmp_path):
    copy = esd_model_copy(CASES / "bin_models.lib", "tt", tmp_path / "bin.spice", device="bin_nfet")
    lines = copy.read_text().splitlines()

    assert lines[1] == ".subckt bin_nfet d g s b"
    assert "+ lmin = 1e-06 lmax = 2e-06 wmin = 0 wmax = 8e-06" in lines
    assert "+ rdswmin = 0" in lines
    assert lines[-1] == ".ends bin_nfet"


def test_bin_copy_card_outside(tmp_path):
    copy = esd_model_copy(CASES / "bin_models.lib", "outside", tmp_path / "bin.spice", device="bin_nfet")
    lines = copy.read_text().splitlines()

    assert lines[1:5] == [".model bin_nfet_model.0 nmos",
                          "+ lmin = 1e-06 lmax = 2e-06 wmin = 0 wmax = 8e-06",
                          "+ level = 54",
                          ".subckt bin_nfet d g s b"]


@pytest.mark.parametrize("section, message", [
    ("twobins", "2 model cards"),
    ("nowmin", "0 lines with wmin"),
    ("twice", "defines bin_nfet in both"),
    ("nofile", "bin_absent.spice: included file is missing"),
    ("nokit", "no .lib section nokit"),
])
def test_bin_copy_refused(tmp_path, section, message):
    with pytest.raises(NetlistError, match=message):
        esd_model_copy(CASES / "bin_models.lib", section, tmp_path / "bin.spice", device="bin_nfet")


# write_pad_copy

def test_unit_multiplier_dropped():
    line = "XI1 IN GATE VGND NBODY sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 mult=1"
    assert without_unit_multiplier(line, "case") == "XI1 IN GATE VGND NBODY sky130_fd_pr__esd_nfet_g5v0d10v5 w=5.4 mult=1"
    assert without_unit_multiplier("XI1 a b dev M = 1.0 w=1", "case") == "XI1 a b dev w=1"
    assert without_unit_multiplier("XI1 a b dev mult=2 w=1", "case") == "XI1 a b dev mult=2 w=1"
    for value in ("2", "0.5", "x"):
        with pytest.raises(NetlistError, match=f"multiplier m={value}"):
            without_unit_multiplier(f"XI1 a b dev m={value} w=1", "case")


def test_pad_copy_without_model_copy(tmp_path):
    ports = write_pad_copy(CASES / "pad_tree_reversed.spice", "pad_top", tmp_path / "cell.spice")
    text = (tmp_path / "cell.spice").read_text()

    assert ports == ["PAD", "OUT", "VGND", "VPWR"]
    assert text.splitlines()[0] == f"* pad_top and every subcircuit it calls, from {CASES / 'pad_tree_reversed.spice'}"
    assert subckt_names(text) == ["pad_leaf", "pad_middle", "pad_top"]
    assert ".include" not in text


def test_pad_copy_read_inside_caller(tmp_path):
    require_pdk()
    copy = esd_model_copy(models(), "tt", tmp_path / "models" / "esd.spice")
    write_pad_copy(CASES / "esd_clamp.spice", "esd_clamp", tmp_path / "job" / "cell.spice", model_copy=copy)
    lines = (tmp_path / "job" / "cell.spice").read_text().splitlines()

    assert lines[1:3] == ["* esd.spice is read inside esd_clamp", "* m=1 is dropped from 1 call of the copied device"]
    assert lines[3:6] == [".subckt esd_clamp IN GATE VGND",
                          '.include "../models/esd.spice"',
                          "XI1 IN GATE VGND VGND sky130_fd_pr__esd_nfet_g5v0d10v5 w=5.4 l=0.6 mult=1 "
                          "sa=0.0 sb=0.0 sd=0.0 topography=normal area=0.048 perim=0.94"]


def test_pad_copy_refuses_multiplier(tmp_path):
    require_pdk()
    copy = esd_model_copy(models(), "tt", tmp_path / "esd.spice")
    with pytest.raises(NetlistError, match="multiplier m=2"):
        write_pad_copy(CASES / "esd_clamp_m2.spice", "esd_clamp", tmp_path / "cell.spice", model_copy=copy)


def test_pad_copy_device_not_called(tmp_path):
    with pytest.raises(NetlistError, match="no subcircuit under pad_top calls dual"):
        write_pad_copy(CASES / "pad_tree.spice", "pad_top", tmp_path / "cell.spice",
                       model_copy=CASES / "dual_copy.spice")


# ngspice

def test_ngspice_resolves_two_definitions(tmp_path):
    library, copy = CASES / "dual_kit.lib", CASES / "dual_copy.spice"

    # at the top level the first definition stays, here the library's 1 kohm
    code, text = ngspice(tmp_path / "top", f"""* copy at the top level after the library
.lib "{library}" tt
.include "{copy}"
v1 n 0 1
x1 n 0 dual
.control
op
print i(v1)
.endc
.end
""")
    assert code == 0, text
    assert "redefinition of .subckt dual, ignored" in text
    assert printed(text, "i(v1)") == pytest.approx(-1e-3)

    # a local copy wins in its own subcircuit and nowhere else
    local = f"""* copy local to caller
.lib "{library}" tt
.subckt caller n
.include "{copy}"
x1 n 0 dual MULTIPLIER
.ends caller
.subckt other n
x1 n 0 dual
.ends other
v1 a 0 1
v2 b 0 1
xa a caller
xb b other
.control
op
print i(v1) i(v2)
.endc
.end
"""
    code, text = ngspice(tmp_path / "local", local.replace(" MULTIPLIER", ""))
    assert code == 0, text
    assert printed(text, "i(v1)") == pytest.approx(-0.5e-3)
    assert printed(text, "i(v2)") == pytest.approx(-1e-3)

    # and m=1 on its call stops the run, which is why write_pad_copy drops it
    code, text = ngspice(tmp_path / "multiplier", local.replace(" MULTIPLIER", " m=1"))
    assert code != 0
    assert re.search(r"Mismatch: \d+ formal but \d+ actual params", text), text


def clamp_deck(gate=0):
    return f"""* one ESD nfet, tt
.lib "{models()}" tt
.include "cell.spice"
vin in 0 3.3
vgate gate 0 {gate}
x1 in gate 0 esd_clamp
.control
op
print i(vin)
.endc
.end
"""


def test_esd_clamp_needs_copy(tmp_path):
    require_pdk()
    write_pad_copy(CASES / "esd_clamp.spice", "esd_clamp", tmp_path / "kit" / "cell.spice")
    code, text = ngspice(tmp_path / "kit", clamp_deck())
    assert code != 0
    assert "could not find a valid modelname" in text

    copy = esd_model_copy(models(), "tt", tmp_path / "esd.spice")
    write_pad_copy(CASES / "esd_clamp.spice", "esd_clamp", tmp_path / "copy" / "cell.spice", model_copy=copy)
    code, text = ngspice(tmp_path / "copy", clamp_deck())
    assert code == 0, text
    assert not FAILURE.search(text), text
    assert abs(printed(text, "i(vin)")) < 1e-6


def test_esd_copy_agrees_with_kit_inside_bin(tmp_path):
    require_pdk()
    case = CASES / "esd_clamp_wide.spice"
    write_pad_copy(case, "esd_clamp", tmp_path / "kit" / "cell.spice")
    code, text = ngspice(tmp_path / "kit", clamp_deck(gate=3.3))
    assert code == 0, text
    kit_current = printed(text, "i(vin)")

    copy = esd_model_copy(models(), "tt", tmp_path / "esd.spice")
    write_pad_copy(case, "esd_clamp", tmp_path / "copy" / "cell.spice", model_copy=copy)
    code, text = ngspice(tmp_path / "copy", clamp_deck(gate=3.3))
    assert code == 0, text
    assert not FAILURE.search(text), text
    assert abs(kit_current) > 1e-4
    assert printed(text, "i(vin)") == pytest.approx(kit_current, rel=1e-9)


def test_esd_copy_without_wmin_finds_no_bin(tmp_path):
    require_pdk()
    copy = esd_model_copy(models(), "tt", tmp_path / "esd.spice")
    copy.write_text(copy.read_text().replace(" wmin = 0", ""))
    write_pad_copy(CASES / "esd_clamp.spice", "esd_clamp", tmp_path / "run" / "cell.spice", model_copy=copy)

    code, text = ngspice(tmp_path / "run", clamp_deck())
    assert code != 0
    assert "could not find a valid modelname" in text


def xres4v2_deck(folder, model_copy):
    """Deck of the whole xres4v2 at tt: supplies at the header's voltage_map, inputs and PAD low."""
    cell = "sky130_fd_io__top_xres4v2"
    ports = write_pad_copy(pad_netlist(), cell, folder / "cell.spice", model_copy=model_copy)
    volts = read_header(IO_HEADER).voltage_map
    low = {"DISABLE_PULLUP_H", "EN_VDDIO_SIG_H", "ENABLE_H", "ENABLE_VDDIO", "FILT_IN_H", "INP_SEL_H", "PAD"}

    nodes, sources = [], []
    for port in ports:
        if port in low or volts.get(port) == 0:
            nodes.append("0")
        elif port in volts:
            nodes.append(port.lower())
            sources.append(f"v_{port.lower()} {port.lower()} 0 {volts[port]:g}")
        else:
            nodes.append(port.lower())
    assert {"VDDIO", "VCCD", "VCCHIB", "VDDA", "VSWITCH", "VDDIO_Q"} <= {s.split()[0][2:].upper() for s in sources}

    sources = "\n".join(sources)
    return volts, f"""* {cell} at tt, inputs and PAD low
.lib "{models()}" tt
.include "cell.spice"
{sources}
x1 {" ".join(nodes)} {cell}
.control
op
print v(xres_h_n) v(tie_hi_esd) v(tie_lo_esd)
.endc
.end
"""


def test_xres4v2_stops_without_copy(tmp_path):
    require_pdk()
    _, deck = xres4v2_deck(tmp_path, None)
    code, text = ngspice(tmp_path, deck)
    assert code != 0
    assert "could not find a valid modelname" in text


def test_xres4v2_operating_point(tmp_path):
    require_pdk()
    copy = esd_model_copy(models(), "tt", tmp_path / "esd.spice")
    volts, deck = xres4v2_deck(tmp_path / "run", copy)
    code, text = ngspice(tmp_path / "run", deck)

    assert code == 0, text
    assert not FAILURE.search(text), text
    assert printed(text, "v(tie_hi_esd)") == pytest.approx(volts["VDDIO"], abs=1e-3)
    assert printed(text, "v(tie_lo_esd)") == pytest.approx(0, abs=1e-3)
    assert printed(text, "v(xres_h_n)") == pytest.approx(0, abs=0.1)


# effect of the ESD copy on PAD

XRES_CONFIG = """run = "esd"
kit = "$PDK_ROOT/sky130A"
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
build = "{build}"
benches = ["charge"]

[[corner]]
name = "tt"
process = "tt"
temperature = 25
voltage = 1.8
liberty = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

[[pad]]
name = "sky130_fd_io__top_xres4v2"
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice"
lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/lef/sky130_fd_io.lef"
liberty = {{ tt = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_xres4v2_tt_tt_025C_1v80_3v30.lib" }}
job_size = 1
charge = {{ options = "method=gear gmin={gmin}", settle_ramps = 200 }}
"""


def test_esd_copy_effect_on_pad(tmp_path):
    import shutil
    from imprint_pins import config as configuration
    from imprint_pins.netlists import subckt_blocks
    from imprint_pins.runner import prepare, run_job

    require_pdk()
    clamp = "sky130_fd_io__signal_5_sym_hv_local_5term"
    all_low = "ENABLE_H=0,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=0"

    def callers(path):
        return sorted(name for name, body in subckt_blocks(path).values()
                      for line in body if line[:1] in ("x", "X") and instance_target(line) == ESD_DEVICE)

    path = tmp_path / "esd.toml"
    path.write_text(XRES_CONFIG.format(build=tmp_path / "build", gmin="1e-10"))
    config = configuration.load(path, root=ROOT)
    settings = {"charge": config["charge"], "resistor": {**config["resistor"], **config["charge"]}}
    [job] = [job for job in prepare(config) if [(p.pin, p.state) for p in job.probes] == [("PAD", all_low)]]
    folder = job.extra["folder"]
    cell = folder / "cell.spice"

    # with the copy, as prepared
    rows, simulated, _ = run_job(job, settings)
    assert simulated >= 1
    measured = {"with": {row["edge"]: row for row in rows}}

    # without the device in the clamp
    assert callers(cell) == [clamp]
    lines = cell.read_text().splitlines()
    kept, inside = [], None
    for number, line in enumerate(lines):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = words[1]
        elif head == ".ends":
            inside = None
        elif inside == clamp and head.startswith("x") and instance_target(line) == ESD_DEVICE:
            assert not lines[number + 1].startswith("+"), line
            continue
        kept.append(line)
    assert len(lines) - len(kept) >= 1
    cell.write_text("\n".join(kept) + "\n")
    assert callers(cell) == []

    # the kept simulations would answer for the old netlist, so they go before the second run
    shutil.rmtree(folder / "simulations")
    rows, simulated, kept_runs = run_job(job, settings)
    assert simulated >= 1 and kept_runs == 0
    measured["without"] = {row["edge"]: row for row in rows}

    print()
    print(f"{'edge':5} {'copy':8} {'C fF':>10} {'C1 fF':>10} {'C2 fF':>10}")
    for edge in ("rise", "fall"):
        for way in ("with", "without"):
            row = measured[way][edge]
            assert (row["pin"], row["state"]) == ("PAD", all_low)
            print(f"{edge:5} {way:8} {row['c_ff']:10.3f} {row['c1_ff']:10.3f} {row['c2_ff']:10.3f}")
    for edge in ("rise", "fall"):
        whole, rest = measured["with"][edge]["c_ff"], measured["without"][edge]["c_ff"]
        share = whole - rest
        print(f"{edge}: device share {share:.3f} fF, {100 * share / whole:.2f}% of {whole:.3f} fF")
        assert 0 < share < whole, edge


# the pad's gmin

def test_pad_gmin_leaves_charge(tmp_path):
    """PAD with every side input low at the kit's gmin of 1e-12 and at the pad's 1e-10."""
    from imprint_pins import config as configuration
    from imprint_pins.runner import prepare, run_job

    require_pdk()
    all_low = "ENABLE_H=0,ENABLE_VDDIO=0,EN_VDDIO_SIG_H=0,FILT_IN_H=0,INP_SEL_H=0"
    measured = {}
    for gmin in ("1e-12", "1e-10"):
        path = tmp_path / f"gmin{gmin}.toml"
        path.write_text(XRES_CONFIG.format(build=tmp_path / gmin, gmin=gmin))
        config = configuration.load(path, root=ROOT)
        settings = {"charge": config["charge"], "resistor": {**config["resistor"], **config["charge"]}}
        [job] = [job for job in prepare(config) if [(p.pin, p.state) for p in job.probes] == [("PAD", all_low)]]
        assert f"gmin={gmin}" in job.options
        rows, _, _ = run_job(job, settings)
        measured[gmin] = {row["edge"]: row for row in rows}

    print()
    for edge in ("rise", "fall"):
        for gmin, rows in measured.items():
            row = rows[edge]
            print(f"{edge:5} gmin {gmin:6} C {row['c_ff']:9.3f} fF  C1 {row['c1_ff']:9.3f}  C2 {row['c2_ff']:9.3f}  "
                  f"correction {row['correction_pct']:.3f}%")
        for figure in ("c_ff", "c1_ff", "c2_ff"):
            assert measured["1e-10"][edge][figure] == pytest.approx(measured["1e-12"][edge][figure], rel=1e-3)
