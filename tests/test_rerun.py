from conftest import ROOT, require_pdk, write_config
from imprint_pins.netlists import read_subckt
from imprint_pins.runner import characterise

BUF = "sky130_fd_sc_hd__buf_8"


def longer_gate(text, device, factor):
    out = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == device:
            line = line.replace("l=150000u", f"l={150000 * factor:g}u")
        out.append(line)
    return "\n".join(out) + "\n"


def test_changed_length_runs_again(tmp_path):
    require_pdk()
    messages = []
    config = write_config(tmp_path, [{"name": BUF}])
    _, first = characterise(config, log=messages.append)
    _, second = characterise(config, log=messages.append)
    assert any(text.startswith("ran ") for text in messages[:3])
    assert any(text.startswith(f"skip {BUF}__tt") for text in messages)
    assert second.equals(first)

    # one input-stage nfet of A with twice its length, in a copy of the netlist
    text, _ = read_subckt(config["cells"][0]["netlist"], BUF)
    copy = tmp_path / "buf_8_long.spice"
    copy.write_text(longer_gate(text, "X13", 2))
    assert copy.read_text() != text
    messages.clear()
    config = write_config(tmp_path, [{"name": BUF, "netlist": str(copy)}])
    _, third = characterise(config, log=messages.append)

    assert any(text.startswith(f"ran {BUF}__tt") for text in messages)
    before = first[first.edge == "rise"].c_ff.iloc[0]
    after = third[third.edge == "rise"].c_ff.iloc[0]
    assert after > before * 1.05


def test_failed_job_is_not_skipped(tmp_path):
    require_pdk()
    messages = []
    config = write_config(tmp_path, [{
        "name": "cap100f", "netlist": str(ROOT / "tests/cases/cap100f.spice"), "inputs": ["A"], "outputs": {},
    }])
    characterise(config, log=messages.append)
    done = config["build"] / "jobs" / "cap100f__tt" / "done.json"
    done.write_text(done.read_text().replace('"status": "ok"', '"status": "failed"'))

    messages.clear()
    characterise(config, log=messages.append)
    assert any(text.startswith("ran cap100f__tt") for text in messages)
