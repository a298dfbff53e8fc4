from pathlib import Path
from types import SimpleNamespace

import pandas as pd
import pytest

from imprint_pins import cli
from imprint_pins.compare import GPIOV2, OVTV2, GateError
from imprint_pins.pads import NOT_IN_PIN_SET

XRES = "sky130_fd_io__top_xres4v2"
# process and temperature of each corner
CORNERS = {"tt": ("tt", 25.0), "ss_n40": ("ss", -40.0), "ss_m55": ("ss", -55.0)}


class Plan:
    def __init__(self):
        self.sampled, self.listed, self.rows, self.checks = [], [], [], []

    def unmeasured(self):
        return {}


def pad_job(name, corner):
    process, temperature = CORNERS[corner]
    header = SimpleNamespace(path=Path(f"{name}_{corner}.lib"), operating_conditions=f"{corner}_conditions")
    return SimpleNamespace(name=f"{name}__{corner}", cell=name, bench="charge", probes=[],
                           corner=SimpleNamespace(name=corner, process=process, temperature=temperature, header=header),
                           extra={"pad": Plan(), "view": SimpleNamespace(name=name)},
                           ports=[], supplies={}, related={})


def publish_run(monkeypatch, tmp_path, pads, errors, pending=""):
    """publish_pads over stand-ins, each pad and corner with the kit error given in percent.

    pads maps each pad to the corners it has a shipped Liberty for. Returns the pads withheld at each
    corner, whether each corner's library was copied, and the problems publish_pads returns.
    """
    copied = {}

    def comparison(selected, shipped, name, corner, unmeasured=()):
        return pd.DataFrame([{"cell": name, "pin": "PAD", "corner": corner, "figure": "capacitance",
                              "error_pct": errors[name, corner]}])

    def publish(path, candidates, header, name, corner, cells, selected, table, command, copy=True):
        copied[corner] = copy
        return copy

    monkeypatch.setattr(cli, "shipped_pins", lambda path, name: None)
    monkeypatch.setattr(cli, "compare_shipped", comparison)
    monkeypatch.setattr(cli, "write_report", lambda *arguments, **options: "report")
    monkeypatch.setattr(cli, "lef_area", lambda lef, name: 1.0)
    monkeypatch.setattr(cli, "publish", publish)

    (tmp_path / "pending").write_text(pending)
    config = {"pads": [{"name": name, "lef": "lef", "liberty": {corner: "lib" for corner in shipped}}
                       for name, shipped in pads.items()],
              "pending": tmp_path / "pending", "command": "test", "run": "test", "build": tmp_path,
              "liberty": {"pad_file": "pads__{corner}.lib", "pad_name": "pads_{corner}"}}
    corners = sorted({corner for _, corner in errors})
    jobs = [pad_job(name, corner) for corner in corners for name in pads]
    frame = pd.DataFrame(columns=["cell", "pin", "corner", "state", "edge", "bench"])
    checks = {(name, corner): [] for name in pads for corner in corners}
    problems = cli.publish_pads(config, jobs, frame, frame, None, {}, [], {}, {}, checks)
    return copied, problems


def test_today_at_tt_unchanged(monkeypatch, tmp_path, capsys):
    pads = {XRES: ["tt"], GPIOV2: ["tt"]}
    copied, problems = publish_run(monkeypatch, tmp_path, pads, {(XRES, "tt"): 10.0, (GPIOV2, "tt"): 20.0})
    assert copied == {"tt": True} and problems == []

    copied, problems = publish_run(monkeypatch, tmp_path, pads, {(XRES, "tt"): 10.0, (GPIOV2, "tt"): 30.0},
                                   pending=f"imprint-pins:pad:{GPIOV2} kit median error 30.0% at tt\n")
    assert copied == {"tt": False} and problems == []
    assert f"{GPIOV2} at tt withheld: kit median error 30.0% at tt" in capsys.readouterr().out


@pytest.mark.parametrize("gpio_error, written", [(20.0, True), (30.0, False)])
def test_ovtv2_follows_gpiov2(monkeypatch, tmp_path, capsys, gpio_error, written):
    pads = {GPIOV2: ["tt"], OVTV2: ["tt"]}
    pending = f"imprint-pins:pad:{GPIOV2} kit median error 30.0% at tt\nimprint-pins:pad:{OVTV2} follows gpiov2\n"
    copied, problems = publish_run(monkeypatch, tmp_path, pads, {(GPIOV2, "tt"): gpio_error, (OVTV2, "tt"): 5.0},
                                   pending=pending)
    assert copied == {"tt": written} and problems == []
    reason = f"{OVTV2} at tt withheld: {OVTV2} has no shipped Liberty, and {GPIOV2} is not written at tt"
    assert (reason in capsys.readouterr().out) == (not written)


def test_ovtv2_kept_out_must_be_pending(monkeypatch, tmp_path):
    pads = {GPIOV2: ["tt"], OVTV2: ["tt"]}
    copied, problems = publish_run(monkeypatch, tmp_path, pads, {(GPIOV2, "tt"): 30.0, (OVTV2, "tt"): 5.0},
                                   pending=f"imprint-pins:pad:{GPIOV2} kit median error 30.0% at tt\n")
    assert copied == {"tt": False}
    assert problems == [f"{OVTV2} is withheld at tt, and the pending list has no row imprint-pins:pad:{OVTV2}"]


@pytest.mark.parametrize("cold_error, written", [(20.0, True), (30.0, False)])
def test_cold_corner_follows_the_coldest_shipped(monkeypatch, tmp_path, capsys, cold_error, written):
    pads = {XRES: ["ss_n40"]}
    pending = f"imprint-pins:pad:{XRES} kit median error 30.0% at ss_n40\n"
    copied, problems = publish_run(monkeypatch, tmp_path, pads, {(XRES, "ss_n40"): cold_error, (XRES, "ss_m55"): 5.0},
                                   pending=pending)
    assert copied == {"ss_n40": written, "ss_m55": written} and problems == []
    reason = (f"{XRES} at ss_m55 withheld: ss_m55 has no shipped value, and {XRES} is not written at ss_n40, "
              "the coldest shipped ss corner at -40 C")
    assert (reason in capsys.readouterr().out) == (not written)


def test_cold_corner_without_a_shipped_one(monkeypatch, tmp_path):
    with pytest.raises(GateError, match=f"{XRES} at ss_m55 has no shipped value, and {XRES} has no shipped ss corner"):
        publish_run(monkeypatch, tmp_path, {XRES: ["tt"]}, {(XRES, "tt"): 5.0, (XRES, "ss_m55"): 5.0})


@pytest.mark.parametrize("order", [1, -1])
def test_withheld_sample_leaves_the_whole_pad_written(monkeypatch, tmp_path, order):
    # a pad run on part of its pins is withheld and read back on its own, and the pad run whole beside it,
    # which passes its gates, is still copied into the written library
    pads = dict(list({XRES: ["tt"], GPIOV2: ["tt"]}.items())[::order])
    monkeypatch.setattr(cli, "write_library", lambda path, *arguments: path)
    monkeypatch.setattr(cli, "check_library", lambda *arguments: None)
    original = pad_job

    def sampled_job(name, corner):
        job = original(name, corner)
        if name == GPIOV2:
            job.extra["pad"].unmeasured = lambda: {"OUT": f"{NOT_IN_PIN_SET} (a sample)"}
        return job

    monkeypatch.setattr(__import__(__name__), "pad_job", sampled_job)
    copied, problems = publish_run(monkeypatch, tmp_path, pads, {(XRES, "tt"): 10.0, (GPIOV2, "tt"): 30.0},
                                   pending=f"imprint-pins:pad:{GPIOV2} kit median error 30.0% at tt\n")
    assert copied == {"tt": True} and problems == []
