import os
import shutil
import subprocess
import sys

import pandas as pd
import pytest

from conftest import ROOT, require_pdk, write_config
from imprint_pins.netlists import read_subckt
from imprint_pins.runner import RunError, characterise

BUF = "sky130_fd_sc_hd__buf_8"
PATCH = ROOT / "tests" / "faults" / "charge_exchange_c1_c2.patch"


def longer_gate(text, device, factor):
    out = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == device:
            line = line.replace("l=150000u", f"l={150000 * factor:g}u")
        out.append(line)
    return "\n".join(out) + "\n"


def switched_cell():
    return {"name": "capswitch", "netlist": str(ROOT / "tests/cases/capswitch.spice"), "inputs": ["A"],
            "outputs": {}, "related_power_pin": "VPWR", "related_ground_pin": "VGND"}


def counts(messages, job):
    """Rows and simulations of a job's log line, without its CPU time."""
    line = next(text for text in messages if text.startswith(f"measured {job}:"))
    return line.split(": ", 1)[1].split("; ")[0].rsplit(", ", 1)[0]


def test_changed_length_runs_again(tmp_path):
    require_pdk()
    messages = []
    config = write_config(tmp_path, [{"name": BUF}])
    _, first = characterise(config, log=messages.append)
    assert counts(messages, f"{BUF}__tt") == "2 rows, 1 simulations run, 0 kept from before"

    messages.clear()
    _, second = characterise(config, log=messages.append)
    assert counts(messages, f"{BUF}__tt") == "2 rows, 0 simulations run, 1 kept from before"
    pd.testing.assert_frame_equal(second, first)

    # one input-stage nfet of A with twice its length, in a copy of the netlist
    text, _ = read_subckt(config["cells"][0]["netlist"], BUF)
    copy = tmp_path / "buf_8_long.spice"
    copy.write_text(longer_gate(text, "X13", 2))
    assert copy.read_text() != text
    messages.clear()
    config = write_config(tmp_path, [{"name": BUF, "netlist": str(copy)}])
    _, third = characterise(config, log=messages.append)

    assert counts(messages, f"{BUF}__tt") == "2 rows, 1 simulations run, 0 kept from before"
    before = first[first.edge == "rise"].c_ff.iloc[0]
    after = third[third.edge == "rise"].c_ff.iloc[0]
    assert after > before * 1.05


@pytest.mark.parametrize("damage", ["status", "raw"])
def test_unclean_simulation_is_not_kept(tmp_path, damage):
    require_pdk()
    messages = []
    config = write_config(tmp_path, [switched_cell()])
    characterise(config, log=messages.append)
    kept = config["build"] / "jobs" / "capswitch__tt" / "simulations"
    record = next(kept.glob("*.json"))
    if damage == "status":
        record.write_text(record.read_text().replace('"status": "ok"', '"status": "failed"'))
    else:
        record.with_suffix(".raw").unlink()

    messages.clear()
    characterise(config, log=messages.append)
    assert counts(messages, "capswitch__tt") == "2 rows, 1 simulations run, 0 kept from before"


def patched_copy(folder):
    """The package and its decks in a folder of their own, with the test bug applied."""
    copy = folder / "project"
    for part in ("imprint_pins", "decks"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(PATCH)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


def test_patched_measure_on_stored_build(tmp_path):
    require_pdk()
    config = write_config(tmp_path, [switched_cell()])
    _, clean = characterise(config, log=lambda text: None)
    clean = clean.set_index("edge")
    assert clean.loc["rise", "c1_ff"] == pytest.approx(100.0, rel=0.01)
    assert clean.loc["rise", "c2_ff"] == pytest.approx(200.0, rel=0.01)

    copy = patched_copy(tmp_path)
    script = ("import sys; from imprint_pins import config; from imprint_pins.runner import characterise; "
              f"characterise(config.load({str(tmp_path / 'test.toml')!r}, root={str(ROOT)!r}))")
    environment = dict(os.environ, PYTHONPATH=str(copy))
    result = subprocess.run([sys.executable, "-c", script], cwd=copy, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "measured capswitch__tt: 2 rows, 0 simulations run, 1 kept from before" in result.stdout

    patched = pd.read_csv(config["build"] / "results.csv").set_index("edge")
    for edge in ("rise", "fall"):
        assert patched.loc[edge, "c1_ff"] == pytest.approx(clean.loc[edge, "c2_ff"], rel=1e-8)
        assert patched.loc[edge, "c2_ff"] == pytest.approx(clean.loc[edge, "c1_ff"], rel=1e-8)


def test_tightened_agreement_on_stored_build(tmp_path):
    require_pdk()
    stored = tmp_path / "stored"
    stored.mkdir()
    characterise(write_config(stored, [switched_cell()]), log=lambda text: None)

    errors = []
    for folder in (stored, tmp_path / "fresh"):
        folder.mkdir(exist_ok=True)
        config = write_config(folder, [switched_cell()], charge={"edge_agreement": 1e-7})
        with pytest.raises(RunError, match=r"capswitch A \[-\] at tt: rise C .* differ by") as caught:
            characterise(config, log=lambda text: None)
        errors.append(str(caught.value))
    assert errors[0] == errors[1]


def test_stopped_and_resumed_run(tmp_path):
    require_pdk()
    cells = [switched_cell(), {**switched_cell(), "name": "slow_rc", "netlist": str(ROOT / "tests/cases/slow_rc.spice")}]
    whole = tmp_path / "whole"
    whole.mkdir()
    _, uninterrupted = characterise(write_config(whole, cells), log=lambda text: None)

    # stop the run once its first job has been measured, with the second one under way
    parted = tmp_path / "parted"
    parted.mkdir()
    config = write_config(parted, cells)
    text = (parted / "test.toml").read_text().replace("workers = 2", "workers = 1")
    (parted / "test.toml").write_text(text)
    script = ("from imprint_pins import config; from imprint_pins.runner import characterise; "
              f"characterise(config.load({str(parted / 'test.toml')!r}, root={str(ROOT)!r}))")
    process = subprocess.Popen([sys.executable, "-u", "-c", script], stdout=subprocess.PIPE, text=True,
                               start_new_session=True)
    first = process.stdout.readline()
    while first and not first.startswith("measured "):
        first = process.stdout.readline()
    os.killpg(process.pid, 9)
    process.wait()
    assert first.startswith("measured ")
    assert not (config["build"] / "results.csv").exists() or len(pd.read_csv(config["build"] / "results.csv")) < 4

    messages = []
    _, resumed = characterise(config, log=messages.append)
    assert any("0 simulations run" in text for text in messages)
    key = ["cell", "pin", "state", "edge"]
    pd.testing.assert_frame_equal(
        resumed.drop(columns="job").sort_values(key).reset_index(drop=True),
        uninterrupted.drop(columns="job").sort_values(key).reset_index(drop=True),
    )


def test_garbled_kept_raw_file_fails(tmp_path):
    require_pdk()
    config = write_config(tmp_path, [switched_cell()])
    characterise(config, log=lambda text: None)
    raw = next((config["build"] / "jobs" / "capswitch__tt" / "simulations").glob("*.raw"))
    raw.write_bytes(raw.read_bytes()[: raw.stat().st_size // 2])

    with pytest.raises(RunError, match="binary data cut short"):
        characterise(config, log=lambda text: None)
