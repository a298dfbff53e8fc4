import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from test_readback import CELL, table_of

FAULTS = ROOT / "tests" / "faults"
REFUSED = 3

# Z's largest C1 moves from A=0,TE_B=1 rising to A=1,TE_B=1 falling, as it does at tt in CI
SWAPPED = {("Z", "A=0,TE_B=1"): (1.098, 4.105), ("Z", "A=1,TE_B=1"): (4.116, 2.025)}

# publish() still reads back with check_receiver_sums only, which neither reports every pin nor looks at
# rise_capacitance and its range; these cases hold once publish() calls check_library
def publish_with(tmp_path, table, patch=None):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "imprint_pins", copy / "imprint_pins", ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        subprocess.run(["patch", "-p1", "--batch", "--forward", "--no-backup-if-mismatch", "-i", str(FAULTS / patch)],
                       cwd=copy, check=True, capture_output=True, text=True)
    results = tmp_path / "results.csv"
    table.to_csv(results, index=False)

    environment = dict(os.environ, PYTHONPATH=os.pathsep.join([str(copy), str(ROOT / "tests")]))
    result = subprocess.run([sys.executable, str(FAULTS / "publish_sample.py"), str(results), str(tmp_path / "out")],
                            env=environment, capture_output=True, text=True, timeout=300)
    assert f"imprint_pins from {copy / 'imprint_pins'}\n" in result.stdout
    return result


def refused(result):
    assert result.returncode == REFUSED, result.stderr
    return result.stderr


def largest_c1(table, pin, edge):
    return table[(table.pin == pin) & (table.edge == edge)].c1_ff.max()


def spread(table, pin, edge):
    c = table[(table.pin == pin) & (table.edge == edge)].c_ff
    return len(c), c.max() / c.min() - 1


@pytest.mark.parametrize("falling", [None, SWAPPED], ids=["plain", "swapped"])
def test_clean_copy_publishes(tmp_path, falling):
    result = publish_with(tmp_path, table_of(falling=falling))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out" / "lib" / "sample_tt.lib").exists()


@pytest.mark.parametrize("patch, factor", [
    ("unit_slip_ff_as_pf.patch", "a factor 1000"),
    ("unit_slip_pf_as_ff.patch", "a factor 0.001"),
])
def test_unit_slip(tmp_path, patch, factor):
    table = table_of()
    message = refused(publish_with(tmp_path, table, patch))
    for pin in sorted(set(table.pin)):
        assert f"read-back: {CELL} {pin} rise_capacitance is" in message
        assert f"read-back: {CELL} {pin} receiver_capacitance1_fall is" in message
    assert f"({factor}, limit 1%)" in message


def test_rise_fall_swap(tmp_path):
    table = table_of(falling=SWAPPED)
    rise, fall = largest_c1(table, "Z", "rise"), largest_c1(table, "Z", "fall")
    assert abs(rise - fall) > 0.05 * max(rise, fall)
    message = refused(publish_with(tmp_path, table, "rise_fall_swap.patch"))

    assert f"read-back: {CELL} Z receiver_capacitance1_rise is" in message
    assert f"read-back: {CELL} Z receiver_capacitance1_fall is" in message
    assert f"{CELL} A " not in message and f"{CELL} TE_B " not in message


def test_worst_best_exchange(tmp_path):
    table = table_of()
    for edge in ("rise", "fall"):
        states, apart = spread(table, "Z", edge)
        assert states >= 2 and apart > 0.05
    message = refused(publish_with(tmp_path, table, "worst_best_exchange.patch"))

    assert f"read-back: {CELL} Z rise_capacitance is" in message
    assert f"read-back: {CELL} Z fall_capacitance is" in message
    assert f"read-back: {CELL} Z rise_capacitance_range smallest is" in message
