import os
from pathlib import Path

import pytest
from _pytest.approx import ApproxScalar

from imprint_pins import config as configuration

# pytest.approx passes anything within 1e-12 of the expected value unless told otherwise, a whole
# picofarad here, so the default is set to none and every approx in farads holds to its own tolerance
ApproxScalar.DEFAULT_ABSOLUTE_TOLERANCE = 0.0

ROOT = Path(__file__).resolve().parent.parent
HEADER = ROOT / "tests" / "fixtures" / "sky130_fd_sc_hd__tt_025C_1v80.header.lib"
KIT = "$PDK_ROOT/sky130A"


def toml_value(value):
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return f'"{value}"'


def write_config(folder, cells, run="test", liberty=None, charge=None, benches=None, resistor=None):
    """A run configuration in folder, at tt, with its build folder beside it."""
    lines = [
        f'run = "{run}"',
        f'kit = "{KIT}"',
        f'models = "{KIT}/libs.tech/combined/sky130.lib.spice"',
        f'lef = "{KIT}/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"',
        f'netlist = "{KIT}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"',
        f'build = "{folder / "build"}"',
        "workers = 2",
    ]
    if benches:
        lines.append("benches = [" + ", ".join(f'"{bench}"' for bench in benches) + "]")
    lines += [
        "",
        "[[corner]]",
        'name = "tt"',
        'process = "tt"',
        f'liberty = "{liberty or HEADER}"',
    ]
    if charge:
        lines += ["", "[charge]"] + [f"{key} = {value}" for key, value in charge.items()]
    if resistor:
        lines += ["", "[resistor]"] + [f"{key} = {value}" for key, value in resistor.items()]
    for cell in cells:
        lines += ["", "[[cell]]"]
        for key, value in cell.items():
            if isinstance(value, str):
                lines.append(f'{key} = "{value}"')
            elif isinstance(value, list):
                lines.append(f"{key} = [" + ", ".join(f'"{item}"' for item in value) + "]")
            elif isinstance(value, dict):
                lines.append(f"{key} = {{" + ", ".join(f"{k} = {toml_value(v)}" for k, v in value.items()) + "}")
    path = folder / f"{run}.toml"
    path.write_text("\n".join(lines) + "\n")
    return configuration.load(path, root=ROOT)


@pytest.fixture
def project_root():
    return ROOT


def require_pdk():
    if not os.environ.get("PDK_ROOT") or not Path(os.environ["PDK_ROOT"], "sky130A").is_dir():
        pytest.fail("PDK_ROOT does not name a folder with sky130A")
