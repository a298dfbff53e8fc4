import shutil
import subprocess

import numpy as np
import pytest

from imprint_pins.rawfile import RawError, read_raw

NAMES = [("time", "time"), ("V(P0)", "voltage"), ("i(v0)", "current")]
TABLE = np.array([
    [0.0, 0.0, 0.0],
    [1e-10, 0.9, -2.5e-6],
    [2e-10, 1.8, -1.25e-6],
    [3e-10, 1.8, 1e-12],
])


def header(names, points, plot="Transient Analysis", counts=True):
    lines = ["Title: imprint-pins test", "Date: Thu Jan  1 00:00:00  1970", f"Plotname: {plot}", "Flags: real"]
    if counts:
        lines += [f"No. Variables: {len(names)}", f"No. Points: {points}"]
    lines.append("Variables:")
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    return "\n".join(lines) + "\n"


def binary(table, names=NAMES, plot="Transient Analysis", counts=True):
    text = header(names, len(table), plot, counts) + "Binary:\n"
    return text.encode("latin-1") + np.asarray(table, dtype="<f8").tobytes()


def ascii_values(table, names=NAMES, plot="Transient Analysis"):
    lines = [header(names, len(table), plot) + "Values:"]
    for index, row in enumerate(table):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    return ("\n".join(lines) + "\n").encode("latin-1")


def check_vectors(vectors):
    assert list(vectors) == ["time", "v(p0)", "i(v0)"]
    for index, name in enumerate(vectors):
        np.testing.assert_array_equal(vectors[name], TABLE[:, index])


def test_binary(tmp_path):
    path = tmp_path / "out.raw"
    path.write_bytes(binary(TABLE))
    check_vectors(read_raw(path))


def test_ascii(tmp_path):
    path = tmp_path / "out.raw"
    path.write_bytes(ascii_values(TABLE))
    check_vectors(read_raw(path))


def test_binary_second_plot(tmp_path):
    path = tmp_path / "out.raw"
    operating = binary(TABLE[:1, 1:], names=NAMES[1:], plot="Operating Point")
    path.write_bytes(operating + b"\n" + binary(TABLE))
    check_vectors(read_raw(path))
    point = read_raw(path, plot="Operating Point")
    assert list(point) == ["v(p0)", "i(v0)"]


def test_ascii_second_plot(tmp_path):
    path = tmp_path / "out.raw"
    operating = ascii_values(TABLE[:1, 1:], names=NAMES[1:], plot="Operating Point")
    path.write_bytes(operating + ascii_values(TABLE))
    check_vectors(read_raw(path))


def test_missing_plot(tmp_path):
    path = tmp_path / "out.raw"
    path.write_bytes(binary(TABLE, plot="AC Analysis"))
    with pytest.raises(RawError, match="Transient Analysis"):
        read_raw(path)


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="missing"):
        read_raw(tmp_path / "out.raw")


@pytest.mark.parametrize("keep", [-1, -8, -9, -24])
def test_binary_cut_short(tmp_path, keep):
    path = tmp_path / "out.raw"
    path.write_bytes(binary(TABLE)[:keep])
    with pytest.raises(RawError, match="cut short"):
        read_raw(path)


def test_ascii_cut_short(tmp_path):
    path = tmp_path / "out.raw"
    text = ascii_values(TABLE)
    path.write_bytes(text[:text.rindex(b"\t")])
    with pytest.raises(RawError, match="cut short"):
        read_raw(path)


def test_header_cut_short(tmp_path):
    path = tmp_path / "out.raw"
    text = binary(TABLE)
    path.write_bytes(text[:text.index(b"Variables:\n")])
    with pytest.raises(RawError):
        read_raw(path)


def test_variable_list_cut_short(tmp_path):
    path = tmp_path / "out.raw"
    text = binary(TABLE)
    path.write_bytes(text[:text.index(b"\t2\t")])
    with pytest.raises(RawError):
        read_raw(path)


def test_header_without_counts(tmp_path):
    path = tmp_path / "out.raw"
    path.write_bytes(binary(TABLE, counts=False))
    with pytest.raises(RawError, match="count"):
        read_raw(path)


def test_count_not_a_number(tmp_path):
    path = tmp_path / "out.raw"
    path.write_bytes(binary(TABLE).replace(b"No. Points: 4", b"No. Points: four"))
    with pytest.raises(RawError, match="count"):
        read_raw(path)


def test_fewer_variables_listed(tmp_path):
    path = tmp_path / "out.raw"
    path.write_bytes(binary(TABLE).replace(b"No. Variables: 3", b"No. Variables: 2"))
    with pytest.raises(RawError):
        read_raw(path)


@pytest.mark.parametrize("garbage", [b"0.9x", b"nan", b"inf", b"--1"])
def test_ascii_garbled_value(tmp_path, garbage):
    path = tmp_path / "out.raw"
    text = ascii_values(TABLE)
    path.write_bytes(text.replace(b"9.000000000000000e-01", garbage, 1))
    with pytest.raises(RawError):
        read_raw(path)


def test_binary_not_finite(tmp_path):
    path = tmp_path / "out.raw"
    table = TABLE.copy()
    table[2, 1] = np.nan
    path.write_bytes(binary(table))
    with pytest.raises(RawError, match="finite"):
        read_raw(path)


def test_complex_plot(tmp_path):
    path = tmp_path / "out.raw"
    path.write_bytes(binary(TABLE).replace(b"Flags: real", b"Flags: complex"))
    with pytest.raises(RawError, match="complex"):
        read_raw(path)


def test_ngspice_raw(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = tmp_path / "deck.sp"
    deck.write_text(
        "rc charge\n"
        "v1 in 0 pwl(0 0 1n 0 1.1n 1.8)\n"
        "r1 in out 1k\n"
        "c1 out 0 1p\n"
        ".tran 10p 10n\n"
        ".end\n"
    )
    result = subprocess.run([ngspice, "-b", "-r", "out.raw", "deck.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    vectors = read_raw(tmp_path / "out.raw")
    assert {"time", "v(in)", "v(out)", "i(v1)"} <= set(vectors)
    time = vectors["time"]
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(10e-9)
    assert np.all(np.diff(time) > 0)

    # the step ends 8.9 time constants before the stop, so the capacitor holds the supply
    assert vectors["v(out)"][-1] == pytest.approx(1.8, rel=1e-3)
    assert vectors["v(out)"][0] == 0.0
    delivered = -np.trapezoid(vectors["i(v1)"], time)
    assert delivered == pytest.approx(1e-12 * 1.8, rel=1e-2)
