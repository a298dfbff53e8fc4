import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, write_config
from imprint_pins import config as configuration
from imprint_pins.config import ConfigError

CELL = {"name": "cap1p", "netlist": str(ROOT / "tests/cases/cap1p.spice"), "inputs": ["A"], "outputs": {},
        "related_power_pin": "VPWR", "related_ground_pin": "VGND"}


def pool_under_mask(tmp_path, workers, cores="0,1"):
    """Workers that the real loader gives in a child pinned to cores, and what the child printed."""
    if shutil.which("taskset") is None:
        pytest.fail("taskset is not on PATH")
    write_config(tmp_path, [CELL])
    path = tmp_path / "test.toml"
    line = "" if workers is None else f"workers = {workers}"
    path.write_text(path.read_text().replace("workers = 2", line))
    script = ("from imprint_pins import config; "
              f"print('pool', config.load({str(path)!r}, root={str(ROOT)!r})['workers'])")
    result = subprocess.run(["taskset", "-c", cores, sys.executable, "-c", script], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    return int(lines[-1].split()[1]), lines[:-1]


def test_default_pool_is_the_affinity_mask(tmp_path):
    assert pool_under_mask(tmp_path, None) == (2, [])
    assert pool_under_mask(tmp_path, None, cores="0") == (1, [])


def test_pool_asked_larger_than_the_mask_is_capped(tmp_path):
    workers, printed = pool_under_mask(tmp_path, 8)
    assert workers == 2
    assert printed == [f"{tmp_path / 'test.toml'}: workers = 8 is more than the 2 cores this process may use, "
                       "so the pool takes 2"]


def test_pool_asked_smaller_than_the_mask_is_kept(tmp_path):
    assert pool_under_mask(tmp_path, 1) == (1, [])
    assert pool_under_mask(tmp_path, 2) == (2, [])


@pytest.mark.parametrize("value", ["0", "-1", "1.5", '"four"', "true"])
def test_garbled_pool_size_is_refused(tmp_path, value):
    write_config(tmp_path, [CELL])
    path = tmp_path / "test.toml"
    path.write_text(path.read_text().replace("workers = 2", f"workers = {value}"))
    with pytest.raises(ConfigError, match=r"workers = .* is not a whole number"):
        configuration.load(path, root=ROOT)
