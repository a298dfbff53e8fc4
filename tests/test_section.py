import os
from pathlib import Path

import pytest

from conftest import ROOT, require_pdk
from imprint_pins.netlists import NetlistError, section_library
from imprint_pins.runner import included_files

LIBRARY = """* two corners
.lib tt
.param corner_factor=1
.include "parts/models_tt.spice"
.lib "parts/extra.lib" fast
.endl tt
.lib ss
.include parts/models_ss.spice
.endl ss
"""


def library(tmp_path, text=LIBRARY):
    parts = tmp_path / "kit" / "parts"
    parts.mkdir(parents=True)
    (parts / "models_tt.spice").write_text(".param vth_tt=0.4\n")
    (parts / "models_ss.spice").write_text(".param vth_ss=0.5\n")
    (parts / "extra.lib").write_text(".lib fast\n.param extra=1\n.endl fast\n")
    path = tmp_path / "kit" / "lib.spice"
    path.write_text(text)
    return path


def test_one_section_with_absolute_paths(tmp_path):
    copy = section_library(library(tmp_path), "tt", tmp_path / "run" / "models.lib")
    lines = copy.read_text().splitlines()
    assert lines[1:] == [
        ".lib tt",
        ".param corner_factor=1",
        f'.include "{tmp_path / "kit" / "parts" / "models_tt.spice"}"',
        f'.lib "{tmp_path / "kit" / "parts" / "extra.lib"}" fast',
        ".endl tt",
    ]
    assert "ss" not in copy.read_text().split("\n", 1)[1]


def test_run_key_follows_the_copy_into_the_kit(tmp_path):
    copy = section_library(library(tmp_path), "tt", tmp_path / "run" / "models.lib")
    deck = tmp_path / "run" / "deck.sp"
    deck.write_text('* deck\n.lib "models.lib" tt\n.end\n')
    files = [path.name for path, _ in included_files(deck)]
    assert files == ["deck.sp", "models.lib", "models_tt.spice", "extra.lib"]


@pytest.mark.parametrize("text, message", [
    (LIBRARY.replace(".lib ss", ".lib tt").replace(".endl ss", ".endl tt"), "2 .lib sections named tt"),
    (LIBRARY.replace(".endl tt\n", ""), None),
    ("* no sections\n", "0 .lib sections named tt"),
    (LIBRARY.replace('.include "parts/models_tt.spice"', ".include"), "has a .include line with no file"),
])
def test_garbled_library(tmp_path, text, message):
    path = library(tmp_path, text)
    if message is None:
        # without .endl tt the section runs on into the next .lib line, which is no file
        with pytest.raises(NetlistError):
            section_library(path, "tt", tmp_path / "run" / "models.lib")
        return
    with pytest.raises(NetlistError, match=message):
        section_library(path, "tt", tmp_path / "run" / "models.lib")


def test_missing_library(tmp_path):
    with pytest.raises(NetlistError, match="no such model library"):
        section_library(tmp_path / "none.spice", "tt", tmp_path / "models.lib")


def test_kit_section_is_the_kit_section(tmp_path):
    require_pdk()
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    copy = section_library(kit, "tt", tmp_path / "models.lib")
    body = [line for line in copy.read_text().splitlines()[2:-1] if line.strip()]
    assert any(line.endswith('continuous/models_fet.spice"') for line in body)
    assert not any("ss.spice" in line for line in body)
