import fnmatch
import re
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT, require_pdk
from imprint_pins import config as configuration
from imprint_pins.agree import report_figures
from imprint_pins.cli import run_on_part
from imprint_pins.corners import read_header
from imprint_pins.runner import prepare
from imprint_pins.states import short_state


def test_ci_processes_by_bench_and_job_size(tmp_path):
    require_pdk()
    config = configuration.load(ROOT / "configs" / "ci.toml", root=ROOT)
    config["build"] = tmp_path
    jobs = prepare(config)

    # one process per bench, cell and corner, and a222oi_1's 192 probes in jobs of 64
    cells = ["sky130_fd_sc_hd__a222oi_1__tt__part1", "sky130_fd_sc_hd__a222oi_1__tt__part2",
             "sky130_fd_sc_hd__a222oi_1__tt__part3", "sky130_fd_sc_hd__buf_8__tt", "sky130_fd_sc_hd__ebufn_2__tt",
             "sky130_fd_sc_hd__mux2i_1__tt", "sky130_fd_sc_hd__sdfxtp_1__tt"]
    resistor = [name.replace("__tt", "__tt__resistor") for name in cells]
    pad = "sky130_fd_io__top_xres4v2"
    gpio = "sky130_fd_io__top_gpiov2"
    assert sorted(job.name for job in jobs if job.cell not in (pad, gpio)) == sorted(cells + resistor)
    assert config["job_size"] == 64
    counts = {}
    for job in jobs:
        counts[job.cell] = counts.get(job.cell, 0) + len(job.probes)
    assert counts == {
        "sky130_fd_sc_hd__buf_8": 2, "sky130_fd_sc_hd__ebufn_2": 12, "sky130_fd_sc_hd__mux2i_1": 24,
        "sky130_fd_sc_hd__a222oi_1": 384, "sky130_fd_sc_hd__sdfxtp_1": 112, pad: 454, gpio: 8,
    }

    # gpiov2's sample: OUT, OE_N and two states of PAD, one probe a process in each bench
    gpio_jobs = [job for job in jobs if job.cell == gpio]
    assert sorted(probe.pin for job in gpio_jobs for probe in job.probes) == ["OE_N", "OE_N", "OUT", "OUT"] + ["PAD"] * 4
    assert all(len(job.probes) == 1 for job in gpio_jobs)
    assert gpio_jobs[0].extra["pad"].sampled

    # the pad's 227 probes one a process, in each bench, TIE_WEAK_HI_H's with its known resistor
    pad_jobs = [job for job in jobs if job.cell == pad]
    assert len(pad_jobs) == 454 and all(len(job.probes) == 1 for job in pad_jobs)
    assert sorted(job.bench for job in pad_jobs if job.probes[0].known) == ["charge", "resistor"]
    assert sorted({job.bench for job in pad_jobs}) == ["charge", "resistor"]

    # pad pins take the ramp over their shipped capacitance, core pins the configured 20 kohm
    ohms = {(job.cell, probe.pin): probe.ohms for job in jobs if job.bench == "resistor" for probe in job.probes}
    assert ohms[(gpio, "PAD")] == pytest.approx(149.18, abs=0.01)
    assert ohms[(pad, "PAD")] == pytest.approx(178.75, abs=0.01)
    assert ohms[(pad, "PAD_A_ESD_H")] == pytest.approx(79.39, abs=0.01)
    assert ohms[("sky130_fd_sc_hd__buf_8", "A")] == 20000.0


def test_ci_states_are_the_committed_report_ends():
    # the gpiov2 states of the CI sample are exactly those that set the committed report's smallest and largest
    # figures of the pins it names, so tests/run.sh can hold every one of them against the report
    config = configuration.load(ROOT / "configs" / "ci.toml", root=ROOT)
    entry = next(pad for pad in config["pads"] if pad["name"] == "sky130_fd_io__top_gpiov2")
    report = ROOT / "reports" / "sky130_fd_io__top_gpiov2__tt.md"
    figures = report_figures(report.read_text(), report.name)
    ends = {}
    for pin, state, _ in figures:
        if pin in entry["states"]:
            ends.setdefault(pin, set()).add(state)
    assert set(entry["states"]) == {"OUT", "OE_N", "PAD"}

    # a report that gives a pin's held levels writes its states short, against them
    named = {pin: {short_state(state, figures.held[pin]) if pin in figures.held else state for state in states}
             for pin, states in entry["states"].items()}
    assert named == ends


@pytest.mark.parametrize("lines, words", [
    (['sample = "listed"'], 'states go with sample = "listed" and only with it'),
    (['[pad.states]', 'PAD = ["A=0"]'], 'states go with sample = "listed" and only with it'),
    (['sample = "listed"', 'states = { PAD = [] }'], "states is not a table of pin = [state, ...]"),
    (['sample = "listed"', 'states = { PAD = "A=0" }'], "states is not a table of pin = [state, ...]"),
    (['sample = "listed"', 'pins = ["PAD"]', 'states = { PAD = ["A=0"] }'], "give pins or states, not both"),
    (['sample = "nokit"'], "sample 'nokit' is none of every, held and listed"),
])
def test_listed_states_refused(tmp_path, lines, words):
    text = "\n".join([
        'run = "test"', 'kit = "/nokit"', 'models = "/nokit/models.lib"', 'lef = "/nokit/cells.lef"',
        'netlist = "/nokit/cells.spice"', "", "[[corner]]", 'name = "tt"', 'liberty = "/nokit/tt.lib"', "",
        "[[pad]]", 'name = "pad"', 'netlist = "/nokit/pad.spice"', 'lef = "/nokit/pad.lef"',
        'liberty = { tt = "/nokit/pad.lib" }'] + lines) + "\n"
    path = tmp_path / "listed.toml"
    path.write_text(text)
    with pytest.raises(configuration.ConfigError, match=re.escape(words)):
        configuration.load(path, root=tmp_path)


@pytest.mark.parametrize("line, key", [('held_only = ["AMUXBUS_A"]', "held_only"),
                                       ('twins = { pin = "PAD", groups = 3 }', "twins")])
def test_held_only_is_an_unknown_key(tmp_path, line, key):
    test_listed_states_refused(tmp_path, [line], f"unknown key {key}")


def test_ci_has_no_ten_picosecond_job():
    config = configuration.load(ROOT / "configs" / "ci.toml", root=ROOT)
    assert config["charge"]["step_ns"] > 0.01


CI_SIGNOFF = ["ring_core_ci.toml", "pads_ci.toml", "pads_ci_alias.toml"]


@pytest.fixture(scope="module")
def ci_run(tmp_path_factory):
    """The CI configuration, its build folder relative to the project, and its jobs, prepared in a folder of the
    test's own."""
    require_pdk()
    config = configuration.load(ROOT / "configs" / "ci.toml", root=ROOT)
    build = config["build"].relative_to(ROOT)
    config["build"] = tmp_path_factory.mktemp("ci")
    return config, build, prepare(config)


@pytest.fixture(scope="module")
def ci_files(ci_run):
    """Each file that a CI run writes for signoff, relative to the project, with the cells it holds.

    The names follow the [liberty] templates and the shipped headers; the netlists are those that the runner
    wrote when it prepared the run."""
    config, build, jobs = ci_run
    whole = sorted({job.cell for job in jobs if "pad" in job.extra and not run_on_part(job.extra["pad"].unmeasured())})

    files = {}
    for entry in config["corners"]:
        header = read_header(entry["liberty"])
        files[str(build / config["liberty"]["file"].format(corner=header.operating_conditions))] = \
            [cell["name"] for cell in config["cells"]]
        pad_header = read_header(config["pads"][0]["liberty"][entry["name"]])
        name = Path(config["liberty"]["pad_file"].format(corner=pad_header.operating_conditions)).name
        files[str(build / "candidates" / name)] = whole
    for path in (config["build"] / "netlists").rglob("*"):
        if path.is_file():
            files[str(build / path.relative_to(config["build"]))] = []
    return files


def unwritten(signoff, files):
    """What a signoff configuration names that the CI run does not write, or writes otherwise."""
    problems = []
    held = set()
    corners = [corner["name"] for corner in signoff["corner"]]
    for pattern in [pattern for corner in signoff["corner"] for pattern in corner["lib"]]:
        found = [path for path in files if fnmatch.fnmatch(path, pattern)]
        if not found:
            problems.append(f"lib {pattern}")
        held.update(cell for path in found for cell in files[path])
    library = signoff["library"]
    if set(library["cells"]) != held:
        problems.append(f"cells {sorted(library['cells'])} against {sorted(held)} in the libs")
    netlists = {cell: library.get("netlist") for cell in library["cells"]}
    netlists.update({cell["name"]: cell["netlist"] for cell in signoff.get("cell", []) if "netlist" in cell})
    for cell, netlist in netlists.items():
        for corner in corners:
            if netlist and netlist.format(cell=cell, corner=corner) not in files:
                problems.append(f"netlist {netlist.format(cell=cell, corner=corner)}")
    return problems


@pytest.mark.parametrize("name", CI_SIGNOFF)
def test_signoff_configs_name_what_ci_writes(ci_files, name):
    signoff = tomllib.loads((ROOT / "signoff" / name).read_text())
    assert signoff["corner"] and all(corner["lib"] for corner in signoff["corner"])
    assert unwritten(signoff, ci_files) == []


def test_pad_candidate_holds_the_pads_run_whole(ci_files):
    # the gpiov2 sample, run on three of its pins, is read back in a file of its own
    candidates = [path for path in ci_files if "/candidates/" in path]
    assert len(candidates) == 1
    assert ci_files[candidates[0]] == ["sky130_fd_io__top_xres4v2"]


def unstepped(configurations, pins):
    """The pins that no sequence steps after its first vector, which only sets the start."""
    stepped = set()
    for signoff in configurations:
        for cell in signoff.get("cell", []):
            for vector in cell.get("vectors", [])[1:]:
                stepped.update(word.split("=")[0] for word in vector.split() if "=" in word)
    return sorted(set(pins) - stepped)


def measured_pad_pins(jobs, name):
    job = next(job for job in jobs if job.cell == name and "pad" in job.extra)
    return set(job.extra["view"].inputs) - set(job.extra["pad"].unmeasured())


def test_pad_configurations_step_every_measured_pin(ci_run):
    # signoff leaves a pin that bias holds open out of its arcs check with neither an item nor a note, so
    # every pin that the candidate gives a capacitance must be stepped in one of the pad configurations
    _, _, jobs = ci_run
    pins = measured_pad_pins(jobs, "sky130_fd_io__top_xres4v2")
    assert len(pins) == 10 and "TIE_WEAK_HI_H" in pins
    configurations = [tomllib.loads((ROOT / "signoff" / name).read_text())
                      for name in ("pads_ci.toml", "pads_ci_alias.toml")]
    assert unstepped(configurations, pins) == []


@pytest.mark.parametrize("dropped", ["PAD=0", "PULLUP_H=1", "FILT_IN_H=1"])
def test_unstepped_pin_named(ci_run, dropped):
    _, _, jobs = ci_run
    pins = measured_pad_pins(jobs, "sky130_fd_io__top_xres4v2")
    signoff = tomllib.loads((ROOT / "signoff" / "pads_ci.toml").read_text())
    cell = signoff["cell"][0]
    cell["vectors"] = [vector for vector in cell["vectors"] if vector != dropped]
    alias = tomllib.loads((ROOT / "signoff" / "pads_ci_alias.toml").read_text())
    missing = unstepped([signoff, alias], pins)

    # with the start vector gone, PAD=1 becomes the start and PAD is no longer stepped
    assert missing == [dropped.split("=")[0]]


@pytest.mark.parametrize("change, problem", [
    (("corner", "lib", ["build/ci/lib/imprint_pins_sky130_fd_io__tt_tt_1p80v_x_3p30v_025C.lib"]), "lib "),
    (("corner", "lib", ["build/ci/candidates/imprint_pins_sky130_fd_io__nokit.lib"]), "lib "),
    (("library", "cells", ["sky130_fd_io__top_xres4v2", "sky130_fd_io__top_gpiov2"]), "cells "),
    (("library", "cells", []), "cells "),
    (("library", "netlist", "build/ci/netlists/{cell}__ss/cell.spice"), "netlist "),
    (("library", "netlist", "build/ci/jobs/{cell}__{corner}/cell.spice"), "netlist "),
])
def test_unwritten_files_named(ci_files, change, problem):
    signoff = tomllib.loads((ROOT / "signoff" / "pads_ci.toml").read_text())
    table, key, value = change
    if table == "corner":
        signoff["corner"][0][key] = value
    else:
        signoff[table][key] = value
    problems = unwritten(signoff, ci_files)
    assert problems and problems[0].startswith(problem)


def test_default_and_ci_characterise_the_same_cells():
    default = configuration.load(None, root=ROOT)
    ci = configuration.load(ROOT / "configs" / "ci.toml", root=ROOT)
    assert [c["name"] for c in default["cells"]] == [c["name"] for c in ci["cells"]]


def test_core_cuts_of_the_ci_sample():
    # the fault configuration shares run ci's folder and the pool-size check reruns the same cells
    ci = configuration.load(ROOT / "configs" / "ci.toml", root=ROOT)
    for name, run, workers in (("ci_core.toml", "ci", None), ("ci_fault_pins.toml", "ci", None), ("pool1.toml", "pool1", 1)):
        cut = configuration.load(ROOT / "configs" / name, root=ROOT)
        assert cut["run"] == run and cut["pads"] == []
        for key in ("kit", "models", "lef", "benches", "charge", "resistor", "corners", "job_size"):
            assert cut[key] == ci[key], (name, key)
        if workers:
            assert cut["workers"] == workers
            assert [cell["name"] for cell in cut["cells"]] == ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__ebufn_2",
                                                               "sky130_fd_sc_hd__mux2i_1"]
            assert all(cell in ci["cells"] for cell in cut["cells"])
        elif name == "ci_core.toml":
            assert cut["cells"] == ci["cells"]
        else:
            assert [cell["name"] for cell in cut["cells"]] == ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__ebufn_2"]
