"""Deliberate test bug: doubles the gate length of one input-stage transistor of buf_8.

The fault's build for signoff. In the project copy that signoff makes, it writes a copy of the
kit's buf_8 netlist in which X13 (an nfet gated by A) has twice its length, points configs/ci_core.toml
(the CI sample cut to its core cells, in run ci's folder) at that copy and runs it again. The rebuilt Liberty must then differ from the
committed sample on buf_8 A's capacitance.
"""
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CELL = "sky130_fd_sc_hd__buf_8"
DEVICE = "X13"


def longer(text, device, factor):
    out = []
    found = False
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == device:
            if words[2] != "A":
                raise SystemExit(f"{device} is not gated by A: {line}")
            new = re.sub(r"\bl=([0-9.e+-]+)(u?)", lambda m: f"l={float(m.group(1)) * factor:g}{m.group(2)}", line)
            if new == line:
                raise SystemExit(f"{device} has no l= to scale")
            line = new
            found = True
        out.append(line)
    if not found:
        raise SystemExit(f"no device {device} in {CELL}")
    return "\n".join(out) + "\n"


def main():
    root = Path.cwd()
    sys.path.insert(0, str(root))
    from imprint_pins.netlists import read_subckt

    config_path = root / "configs" / "ci_core.toml"
    config = tomllib.loads(config_path.read_text())
    kit_netlist = os.path.expandvars(config["netlist"])
    text, _ = read_subckt(kit_netlist, CELL)
    copy = root / "build" / "faults" / "buf_8_long_gate.spice"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(longer(text, DEVICE, 2.0))

    source = config_path.read_text()
    marker = f'name = "{CELL}"'
    if marker not in source:
        raise SystemExit(f"{config_path} has no [[cell]] {CELL}")
    config_path.write_text(source.replace(marker, f'{marker}\nnetlist = "build/faults/buf_8_long_gate.spice"'))

    result = subprocess.run([sys.executable, "-m", "imprint_pins", "run", "configs/ci_core.toml"], cwd=root)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
