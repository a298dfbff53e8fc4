from types import SimpleNamespace

import pandas as pd

from imprint_pins.decks import Probe
from imprint_pins.runner import missed_probes, without_misses


def job(name, pin, state_level, bench="charge"):
    corner = SimpleNamespace(name="tt")
    probe = Probe(1, pin, {"EN": state_level})
    return SimpleNamespace(name=name, cell="pad", corner=corner, probes=[probe], bench=bench, extra={"pad": None})


JOBS = [job("pad__tt__part1", "PAD", 0), job("pad__tt__part2", "PAD", 1),
        job("pad__tt__resistor__part1", "PAD", 0, "resistor"), job("pad__tt__resistor__part2", "PAD", 1, "resistor")]


def frame():
    return pd.DataFrame([{"cell": "pad", "pin": "PAD", "state": f"EN={level}", "corner": "tt", "edge": edge,
                          "bench": bench} for level in (0, 1) for edge in ("rise", "fall")
                         for bench in ("charge", "resistor")])


def test_missed_probe_leaves_both_benches():
    planned, kept = without_misses(JOBS, frame(), {"pad__tt__part2": "rise and fall differ"})
    assert missed_probes(JOBS, {"pad__tt__part2": "x"}) == {("pad", "PAD", "EN=1", "tt")}
    assert set(kept["state"]) == {"EN=0"} and len(kept) == 4
    assert {row[2] for row in planned} == {"EN=0"} and len(planned) == 4


def test_no_miss_keeps_everything():
    planned, kept = without_misses(JOBS, frame(), {})
    assert len(kept) == 8 and len(planned) == 8


def test_missed_resistor_job_drops_the_charge_rows_too():
    planned, kept = without_misses(JOBS, frame(), {"pad__tt__resistor__part1": "unsettled"})
    assert set(kept["state"]) == {"EN=1"}
    assert {(row[2], row[5]) for row in planned} == {("EN=1", "charge"), ("EN=1", "resistor")}


def fake_characterise(monkeypatch, failures):
    from imprint_pins import runner

    cell = SimpleNamespace(name="cell__tt", cell="cell", corner=SimpleNamespace(name="tt"), probes=[], bench="charge",
                           extra={})
    monkeypatch.setattr(runner, "prepare", lambda config, log=print: JOBS + [cell])
    monkeypatch.setattr(runner, "run_jobs", lambda jobs, config, table, log: dict(failures))
    config = {"source": "test", "workers": 1, "build": None}
    return runner, config


def test_pad_job_whose_ngspice_fails_is_a_miss(monkeypatch, tmp_path):
    runner, config = fake_characterise(monkeypatch, {"pad__tt__resistor__part2": ("run", "ngspice failed: exit -15")})
    config["build"] = tmp_path
    misses = {}
    runner.characterise(config, log=lambda text: None, misses=misses)
    assert misses == {"pad__tt__resistor__part2": "ngspice failed: exit -15"}


def test_cell_job_whose_ngspice_fails_stops_the_run(monkeypatch, tmp_path):
    import pytest

    runner, config = fake_characterise(monkeypatch, {"cell__tt": ("run", "ngspice failed: exit 1")})
    config["build"] = tmp_path
    with pytest.raises(runner.RunError, match="cell__tt: ngspice failed"):
        runner.characterise(config, log=lambda text: None, misses={})


def test_simulation_moved_to_another_job_folder_is_borrowed(tmp_path):
    from imprint_pins.runner import SIMULATIONS, borrowed

    old = tmp_path / "part7" / SIMULATIONS
    old.mkdir(parents=True)
    (old / "abc.json").write_text("{}")
    (old / "abc.raw").write_text("raw")
    (old / "def.json").write_text("{}")
    new = tmp_path / "part8"
    new.mkdir()
    assert borrowed(new, "abc")
    assert (new / SIMULATIONS / "abc.raw").read_text() == "raw"

    # a key that no folder has, or one kept without its raw file, is not borrowed
    assert not borrowed(new, "xyz")
    assert not borrowed(new, "def")
