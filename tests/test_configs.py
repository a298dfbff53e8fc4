import fnmatch
import tomllib

from conftest import ROOT, require_pdk
from imprint_pins import config as configuration
from imprint_pins.corners import read_header
from imprint_pins.runner import prepare


def test_ci_runs_one_process_per_cell_at_tt(tmp_path):
    require_pdk()
    config = configuration.load(ROOT / "configs" / "ci.toml", root=ROOT)
    config["build"] = tmp_path
    jobs = prepare(config)

    assert sorted(job.name for job in jobs) == [
        "sky130_fd_sc_hd__buf_8__tt",
        "sky130_fd_sc_hd__ebufn_2__tt",
    ]


def test_ci_has_no_ten_picosecond_job():
    config = configuration.load(ROOT / "configs" / "ci.toml", root=ROOT)
    assert config["charge"]["step_ns"] > 0.01


def test_signoff_libs_are_what_ci_writes():
    require_pdk()
    config = configuration.load(ROOT / "configs" / "ci.toml", root=ROOT)
    written = []
    for entry in config["corners"]:
        header = read_header(entry["liberty"])
        path = config["build"] / config["liberty"]["file"].format(corner=header.operating_conditions)
        written.append(str(path.relative_to(ROOT)))

    signoff = tomllib.loads((ROOT / "signoff" / "ring_core_ci.toml").read_text())
    patterns = [pattern for corner in signoff["corner"] for pattern in corner["lib"]]
    assert patterns
    for pattern in patterns:
        assert any(fnmatch.fnmatch(path, pattern) for path in written), pattern


def test_default_and_ci_characterise_the_same_cells():
    default = configuration.load(None, root=ROOT)
    ci = configuration.load(ROOT / "configs" / "ci.toml", root=ROOT)
    assert [c["name"] for c in default["cells"]] == [c["name"] for c in ci["cells"]]
