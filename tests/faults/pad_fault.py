"""Command of the pad-pin faults in signoff/ring_core_ci.toml: the CI sample, then the fault's precondition.

    python tests/faults/pad_fault.py swap|exchange CELL PIN

Runs `python -m imprint_pins run configs/ci.toml` with the package found first on the path (the
patched copy, in a fault run), passes its output on, and then asserts on the charge rows it measured
that the named pin gives the fault something to act on. A pin without that gap stops with exit 4,
so a fault with no pin to act on fails on the clean copy instead of passing.
"""
import subprocess
import sys
from pathlib import Path

import pandas as pd

RESULTS = Path("build/ci/results.csv")
NOT_MET = 4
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


def main(argv):
    if len(argv) != 3 or argv[0] not in ("swap", "exchange"):
        print("usage: pad_fault.py swap|exchange CELL PIN", file=sys.stderr)
        return 2
    kind, cell, pin = argv
    run = subprocess.run([sys.executable, "-m", "imprint_pins", "run", "configs/ci.toml"],
                         capture_output=True, text=True)
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)
    if not RESULTS.is_file():
        print(f"error: {RESULTS} is missing, so the precondition can't be read", file=sys.stderr)
        return NOT_MET
    table = pd.read_csv(RESULTS)
    rows = table[(table.cell == cell) & (table.pin == pin) & (table.bench == "charge")]
    reason = precondition(kind, rows, f"{cell} {pin}")
    if reason:
        print(f"error: precondition of the {kind} fault not met: {reason}", file=sys.stderr)
        return NOT_MET
    return run.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
