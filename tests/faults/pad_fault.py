"""Command of the pad-pin faults in signoff/ring_core_ci.toml: the CI sample cut to one pad pin, then the
fault's precondition.

    python tests/faults/pad_fault.py swap|exchange CELL PIN

Writes configs/ci.toml cut to the pad's one pin (its corners and its [[pad]] entry with pins = [PIN], in
run ci's folder, so every simulation of signoff's copy of the build is kept and only the measuring code,
the writer and the read-back run again), runs it with `python -m imprint_pins` so that the package found
first on the path is the one used (the patched copy, in a fault run), and passes its output on.

The cut reads back the pad with that pin alone, in a file of its own, so the run always ends with the pad
withheld, and its pending row may not give the cut's figures; that complaint, and only that one, is expected. Any
other error fails, a refusal by the read-back check exits 1, and a clean read-back is followed by the
precondition on the pin's charge rows: a pin without the gap the fault needs stops with exit 4, so a
fault with no pin to act on fails on the clean copy instead of passing.
"""
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pandas as pd

RESULTS = Path("build/ci/results.csv")
SAMPLE = Path("configs/ci.toml")
CUT = Path("build/faults")
NOT_MET = 4
EXPECTED = re.compile(r"error: \S+ is withheld at \S+, and row imprint-pins:pad:\S+ of the pending list does not give "
                      r"the measured .*")
SHARE = 0.05
FLOOR_FF = 5.0


def room(values):
    """The larger of 5% of the largest value and 5 fF."""
    return max(SHARE * max(values), FLOOR_FF)


def largest_c1(rows, edge):
    edge_rows = rows[rows.edge == edge]
    return float(edge_rows.c1_ff.max())


def precondition(kind, rows, where):
    """Why the pin gives the fault nothing to act on, or None."""
    if rows.empty:
        return f"{where} has no charge rows in {RESULTS}"
    if kind == "swap":
        rise, fall = largest_c1(rows, "rise"), largest_c1(rows, "fall")
        if abs(rise - fall) <= room([rise, fall]):
            return (f"{where}: largest C1 is {rise:.4g} fF rising and {fall:.4g} fF falling, "
                    f"not more than {room([rise, fall]):.4g} fF apart")
        return None
    for edge in ("rise", "fall"):
        values = rows[rows.edge == edge].c_ff.astype(float)
        if len(values) < 2:
            return f"{where} {edge}: {len(values)} state, not two or more"
        if values.max() - values.min() <= room(list(values)):
            return (f"{where} {edge}: states span {values.min():.4g} to {values.max():.4g} fF, "
                    f"not more than {room(list(values)):.4g} fF")
    return None


def cut_config(text, cell, pin):
    """The CI sample's configuration text cut to its corners and one pad, measuring one pin."""
    blocks, head = [], []
    for line in text.splitlines():
        if line.startswith("[["):
            blocks.append([line])
        elif blocks:
            blocks[-1].append(line)
        else:
            head.append(line)
    kept = [block for block in blocks if block[0] == "[[corner]]"]
    pads = [block for block in blocks if block[0] == "[[pad]]" and f'name = "{cell}"' in block]
    if len(pads) != 1:
        raise SystemExit(f"{SAMPLE} has {len(pads)} [[pad]] entries named {cell}, not one")
    pad = pads[0]
    at = pad.index(f'name = "{cell}"') + 1
    kept.append(pad[:at] + [f'pins = ["{pin}"]'] + pad[at:])
    cut = "\n".join(head + [line for block in kept for line in block]) + "\n"

    # the cut must read as the sample's corners and that one pad and pin
    loaded = tomllib.loads(cut)
    if [entry["name"] for entry in loaded.get("pad", [])] != [cell] or loaded.get("cell") \
            or loaded["pad"][0].get("pins") != [pin] or loaded["run"] != "ci":
        raise SystemExit(f"the cut of {SAMPLE} to {cell} {pin} does not read as that pad and pin in run ci")
    return cut


def main(argv):
    if len(argv) != 3 or argv[0] not in ("swap", "exchange"):
        print("usage: pad_fault.py swap|exchange CELL PIN", file=sys.stderr)
        return 2
    kind, cell, pin = argv
    CUT.mkdir(parents=True, exist_ok=True)
    config = CUT / f"ci_{cell}_{pin}.toml"
    config.write_text(cut_config(SAMPLE.read_text(), cell, pin))
    run = subprocess.run([sys.executable, "-m", "imprint_pins", "run", str(config)], capture_output=True, text=True)
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)
    if f"error: read-back: {cell} {pin} " in run.stderr:
        return 1
    others = [line for line in run.stderr.splitlines() if line.startswith("error:") and not EXPECTED.fullmatch(line)]
    if others:
        print(f"error: the cut run of {cell} {pin} failed otherwise, first: {others[0]}", file=sys.stderr)
        return 1
    if not re.search(r"^read back (the candidate of )?\S+", run.stdout, re.M):
        print(f"error: the cut run of {cell} {pin} read back no candidate", file=sys.stderr)
        return 1
    if not RESULTS.is_file():
        print(f"error: {RESULTS} is missing, so the precondition can't be read", file=sys.stderr)
        return NOT_MET
    table = pd.read_csv(RESULTS)
    rows = table[(table.cell == cell) & (table.pin == pin) & (table.bench == "charge")]
    reason = precondition(kind, rows, f"{cell} {pin}")
    if reason:
        print(f"error: precondition of the {kind} fault not met: {reason}", file=sys.stderr)
        return NOT_MET
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
