import fnmatch
import tomllib

import pytest

from conftest import ROOT, require_pdk
from imprint_pins import config as configuration
from imprint_pins.corners import read_header
from imprint_pins.runner import prepare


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
        "sky130_fd_sc_hd__a222oi_1": 384, "sky130_fd_sc_hd__sdfxtp_1": 112, pad: 452, gpio: 6,
    }

    # gpiov2's sample: OUT, OE_N and PAD at the held levels, one probe a process in each bench
    gpio_jobs = [job for job in jobs if job.cell == gpio]
    assert sorted(probe.pin for job in gpio_jobs for probe in job.probes) == ["OE_N", "OE_N", "OUT", "OUT", "PAD", "PAD"]
    assert all(len(job.probes) == 1 for job in gpio_jobs)
    assert gpio_jobs[0].extra["pad"].sampled

    # the pad's 226 probes one a process, in each bench
    pad_jobs = [job for job in jobs if job.cell == pad]
    assert len(pad_jobs) == 452 and all(len(job.probes) == 1 for job in pad_jobs)
    assert sorted({job.bench for job in pad_jobs}) == ["charge", "resistor"]

    # pad pins take the ramp over their shipped capacitance, core pins the configured 20 kohm
    ohms = {(job.cell, probe.pin): probe.ohms for job in jobs if job.bench == "resistor" for probe in job.probes}
    assert ohms[(gpio, "PAD")] == pytest.approx(149.18, abs=0.01)
    assert ohms[(pad, "PAD")] == pytest.approx(178.75, abs=0.01)
    assert ohms[(pad, "PAD_A_ESD_H")] == pytest.approx(79.39, abs=0.01)
    assert ohms[("sky130_fd_sc_hd__buf_8", "A")] == 20000.0


def test_ci_has_no_ten_picosecond_job():
    config = configuration.load(ROOT / "configs" / "ci.toml", root=ROOT)
    assert config["charge"]["step_ns"] > 0.01


def test_signoff_libs_are_what_ci_writes():
    require_pdk()
    config = configuration.load(ROOT / "configs" / "ci.toml", root=ROOT)
    written = []
    for entry in config["corners"]:
        header = read_header(entry["liberty"])
        path = config["build"] / config["liberty"]["file"].format(corner=header.operating_conditions)
        written.append(str(path.relative_to(ROOT)))

    signoff = tomllib.loads((ROOT / "signoff" / "ring_core_ci.toml").read_text())
    patterns = [pattern for corner in signoff["corner"] for pattern in corner["lib"]]
    assert patterns
    for pattern in patterns:
        assert any(fnmatch.fnmatch(path, pattern) for path in written), pattern


def test_default_and_ci_characterise_the_same_cells():
    default = configuration.load(None, root=ROOT)
    ci = configuration.load(ROOT / "configs" / "ci.toml", root=ROOT)
    assert [c["name"] for c in default["cells"]] == [c["name"] for c in ci["cells"]]
