import numpy as np
import pytest

from conftest import ROOT, require_pdk, write_config
from imprint_pins import runner
from imprint_pins.config import ConfigError
from imprint_pins.rawfile import read_raw
from imprint_pins.runner import RunError, characterise, check_finished, prepare, run_job

DECK = "* deck\n.control\nop\nstop after 100\ntran 1e-10 4e-08\nwrite out.raw v(p1)\n.endc\n.end\n"


def case_cell(name):
    return {"name": name, "netlist": str(ROOT / f"tests/cases/{name}.spice"), "inputs": ["A"], "outputs": {},
            "related_power_pin": "VPWR", "related_ground_pin": "VGND"}


def vectors(points, end):
    return {"time": np.linspace(0.0, end, points)}


def kept_points(config, job):
    raws = list((config["build"] / "jobs" / job / "simulations").glob("*.raw"))
    assert len(raws) == 1
    return len(read_raw(raws[0])["time"])


# checks of the finished transient
def test_limit_reached_short_of_the_stop_time():
    with pytest.raises(RunError, match=r"limit of 100 time points at 2e-08 s of 4e-08 s"):
        check_finished("job", DECK, vectors(100, 2e-8), "tran simulation interrupted")


def test_limit_reached_without_the_message():
    with pytest.raises(RunError, match=r"limit of 100 time points"):
        check_finished("job", DECK, vectors(100, 3.9e-8), "")


def test_fewer_points_at_the_stop_time_pass():
    check_finished("job", DECK, vectors(99, 4e-8), "")
    check_finished("job", DECK, vectors(100, 4e-8), "condition met: stop after 100")


def test_short_run_under_the_limit_fails():
    with pytest.raises(RunError, match=r"ended at 1e-08 s of 4e-08 s after 40 time points"):
        check_finished("job", DECK, vectors(40, 1e-8), "")


@pytest.mark.parametrize("deck, message", [
    (DECK.replace("stop after 100\n", ""), "no count limit"),
    (DECK.replace("stop after 100", "stop after many"), "does not parse"),
    (DECK.replace("stop after 100", "stop after 0"), "no count limit"),
    (DECK.replace("tran 1e-10 4e-08", "tran 1e-10"), "no tran line"),
])
def test_deck_without_a_readable_limit_fails(deck, message):
    with pytest.raises(RunError, match=message):
        check_finished("job", deck, vectors(10, 4e-8), "")


def test_raw_file_without_time_fails():
    with pytest.raises(RunError, match="no time vector"):
        check_finished("job", DECK, {"v(p1)": np.zeros(3)}, "")


# the limit in the configuration
@pytest.mark.parametrize("table", ["charge", "resistor"])
@pytest.mark.parametrize("value", ["0", "-5", "2.5", '"many"', "true"])
def test_garbled_limit_is_refused(tmp_path, table, value):
    with pytest.raises(ConfigError, match=rf"\[{table}\] max_points = .* is not a whole number"):
        write_config(tmp_path, [case_cell("cap1p")], **{table: {"max_points": value}})


# real ngspice runs that stop at the limit
@pytest.mark.parametrize("bench", ["charge", "resistor"])
def test_transient_just_past_its_limit_fails(tmp_path, bench):
    require_pdk()
    job = "cap1p__tt" + ("__resistor" if bench == "resistor" else "")

    def configured(limit=None):
        tables = {"resistor": {"ohms": 1000}}
        if limit is not None:
            tables[bench] = {**tables.get(bench, {}), "max_points": limit}
        return write_config(tmp_path, [case_cell("cap1p")], benches=["charge", "resistor"], **tables)

    config = configured()
    characterise(config, log=lambda text: None)
    points = kept_points(config, job)

    # exactly the count the run takes ends at the stop time and passes
    _, frame = characterise(configured(points), log=lambda text: None)
    assert len(frame[frame.bench == bench]) == 2
    assert kept_points(config, job) == points

    with pytest.raises(RunError, match=rf"{job}: .*transient reached its limit of {points - 1} time points at "
                                       r"\S+ s of \S+ s"):
        characterise(configured(points - 1), log=lambda text: None)


def test_every_settle_window_carries_the_limit(tmp_path, monkeypatch):
    require_pdk()
    decks = []
    real = runner.simulate

    def recorded(folder, deck_text, probes):
        found, static = real(folder, deck_text, probes)
        decks.append((deck_text, len(found["time"])))
        return found, static

    monkeypatch.setattr(runner, "simulate", recorded)

    def first_job(config):
        job = prepare(config)[0]
        settings = {"charge": config["charge"], "resistor": {**config["resistor"], **config["charge"]}}
        return run_job(job, settings)

    config = write_config(tmp_path, [case_cell("slow_rc")], charge={"settle_doublings": 4})
    first_job(config)
    assert len(decks) >= 2
    assert all(f"stop after {config['charge']['max_points']}\n" in deck for deck, _ in decks)

    # a limit the first window keeps and a grown window passes stops the run
    counts = [count for _, count in decks]
    assert counts[-1] > counts[0]
    limit = counts[0]
    decks.clear()
    config = write_config(tmp_path, [case_cell("slow_rc")], run="short",
                          charge={"settle_doublings": 4, "max_points": limit})
    with pytest.raises(RunError, match=f"limit of {limit} time points"):
        first_job(config)
    assert len(decks) == len([count for count in counts if count <= limit])


def test_limit_failure_is_a_run_failure(monkeypatch):
    job = type("Job", (), {"name": "pad__tt__part1"})()

    def stopped(job, settings):
        raise RunError("jobs/pad__tt__part1: transient reached its limit of 20000 time points at 1e-07 s of 4e-07 s")

    monkeypatch.setattr(runner, "run_job", stopped)
    name, rows, error, *_ = runner._worker((job, {}))
    assert (name, rows) == ("pad__tt__part1", None)
    assert error[0] == "run" and "limit of 20000 time points" in error[1]
