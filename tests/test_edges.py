# ------------------------------------------------------------------------------
# tests/test_edges.py      Dead time and Q3 cover of the gate waveforms
# ------------------------------------------------------------------------------

import shutil
import subprocess
import sys

import numpy as np
import pytest

from drosh.analysis import edges

NAMES = ("g1n", "g1p", "g2n", "g2p", "g3n", "g3p", "nlo", "nhi", "plo", "phi")
STOP  = 4000

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

# Points in ns and V, the same as tests/cases/edges/swaps.sp. Q1 turns off with
# its nfet gate first and its pfet gate last, Q2 the other way round, and each
# switch turns on with the opposite gate leading, so every event is set by the
# nfet gate in some swaps and by the pfet gate in others.
SWAPS = {
    "g1n": [(0, -0.4), (100, -0.4), (110, 3.3), (1000, 3.3), (1010, -0.4), (3700, -0.4),
            (3710, 3.3)],
    "g1p": [(0, 4.0), (100, 4.0), (110, 0.0), (1004, 0.0), (1024, 4.0), (3705, 4.0),
            (3715, 0.0)],
    "g2n": [(0, -0.4), (1503, -0.4), (1513, 3.3), (3012, 3.3), (3032, -0.4)],
    "g2p": [(0, 4.0), (1500, 4.0), (1510, 0.0), (3000, 0.0), (3010, 4.0)],
    "g3n": [(0, 3.3), (150, 3.3), (160, -0.4), (900, -0.4), (910, 3.3), (1600, 3.3),
            (1610, -0.4), (2802, -0.4), (2832, 3.3), (3795, 3.3), (3805, -0.4)],
    "g3p": [(0, 0.0), (150, 0.0), (170, 4.0), (905, 4.0), (925, 0.0), (1600, 0.0),
            (1640, 4.0), (2800, 4.0), (2810, 0.0), (3790, 0.0), (3800, 4.0)],
    "nlo": [(0, -0.4)],
    "nhi": [(0, 3.3)],
    "plo": [(0, 0.0)],
    "phi": [(0, 4.0)],
}

# Events at the 10 % bands, in ns:
#   Q1 fully on 109, starts off 1001 (n), fully off 1022 (p), starts on 3701 (n), fully on 3714 (p)
#   Q2 starts on 1501 (p), fully on 1512 (n), starts off 3001 (p), fully off 3030 (n)
#   Q3 fully on 923 (p), starts off 1601 (n), fully on 2829 (n), starts off 3791 (p)
SWAPS_DEAD  = [479.0, 671.0]
SWAPS_COVER = [78.0, 89.0, 172.0, 77.0]


def _write(path, waves, names=None, stop=STOP):
    """A wrdata file as ngspice writes it, sampled at every point and every 7 ns."""
    names = names or {key: f"v({key})" for key in NAMES}
    times = {float(t) for wave in waves.values() for t, _ in wave if t <= stop}
    times |= set(np.arange(0.0, stop, 7.0)) | {float(stop)}
    time = np.array(sorted(times))

    columns = [time * 1e-9]
    for key in NAMES:
        points = np.array(waves[key], dtype=float)
        columns.append(np.interp(time, points[:, 0], points[:, 1]))

    lines = [" " + "".join(f"{name:<16}" for name in ["time", *(names[key] for key in NAMES)])]
    for row in zip(*columns):
        lines.append(" " + " ".join(f"{value:.8e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def _run(capsys, path, *options):
    status = edges.main([str(path), *options])
    captured = capsys.readouterr()
    figures = {"dead_ns": [], "cover_ns": []}
    for line in captured.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name].append(value)
    return status, figures, captured.err


def _values(figures):
    return [float(value) for value in figures["dead_ns"]], \
           [float(value) for value in figures["cover_ns"]]


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def test_swaps_both_directions(tmp_path, capsys):
    status, figures, _ = _run(capsys, _write(tmp_path / "gates.txt", SWAPS))
    assert status == 0
    dead, cover = _values(figures)
    assert dead == pytest.approx(SWAPS_DEAD, abs=1e-3)
    assert cover == pytest.approx(SWAPS_COVER, abs=1e-3)


def test_rails_read_at_each_time(tmp_path, capsys):
    # The rails move from VSS and VDDA to VNEG and VPOS between the swaps, and
    # every edge runs between the rails of its own time, so the answer stays.
    # Rails read at the first time point would put Q2 fully off at 3028.05 ns.
    waves = {
        "g1n": [(0, 0.0), (100, 0.0), (110, 3.3), (1000, 3.3), (1010, 0.0), (2000, 0.0),
                (2100, -0.4), (3700, -0.4), (3710, 3.3)],
        "g1p": [(0, 3.3), (100, 3.3), (110, 0.0), (1004, 0.0), (1024, 3.3), (2000, 3.3),
                (2100, 4.0), (3705, 4.0), (3715, 0.0)],
        "g2n": [(0, 0.0), (1503, 0.0), (1513, 3.3), (3012, 3.3), (3032, -0.4)],
        "g2p": [(0, 3.3), (1500, 3.3), (1510, 0.0), (3000, 0.0), (3010, 4.0)],
        "g3n": [(0, 3.3), (150, 3.3), (160, 0.0), (900, 0.0), (910, 3.3), (1600, 3.3),
                (1610, 0.0), (2000, 0.0), (2100, -0.4), (2802, -0.4), (2832, 3.3),
                (3795, 3.3), (3805, -0.4)],
        "g3p": [(0, 0.0), (150, 0.0), (170, 3.3), (905, 3.3), (925, 0.0), (1600, 0.0),
                (1640, 3.3), (2000, 3.3), (2100, 4.0), (2800, 4.0), (2810, 0.0),
                (3790, 0.0), (3800, 4.0)],
        "nlo": [(0, 0.0), (2000, 0.0), (2100, -0.4)],
        "nhi": [(0, 3.3)],
        "plo": [(0, 0.0)],
        "phi": [(0, 3.3), (2000, 3.3), (2100, 4.0)],
    }
    status, figures, _ = _run(capsys, _write(tmp_path / "gates.txt", waves))
    assert status == 0
    dead, cover = _values(figures)
    assert dead == pytest.approx(SWAPS_DEAD, abs=1e-3)
    assert cover == pytest.approx(SWAPS_COVER, abs=1e-3)


def test_overlap_and_short_q3_pulses(tmp_path, capsys):
    # Q2 starts on at 1001 ns, before Q1 is fully off at 1022 ns. Q3 is fully on
    # from 923 to 951 ns, ended when Q1 starts off, and in the second swap it is
    # fully on at 3017 ns, after Q2 starts off at 3001 ns.
    waves = dict(SWAPS,
                 g2n=[(0, -0.4), (1003, -0.4), (1013, 3.3), (3012, 3.3), (3032, -0.4)],
                 g2p=[(0, 4.0), (1000, 4.0), (1010, 0.0), (3000, 0.0), (3010, 4.0)],
                 g3n=[(0, 3.3), (150, 3.3), (160, -0.4), (900, -0.4), (910, 3.3), (950, 3.3),
                      (960, -0.4), (2990, -0.4), (3020, 3.3), (3795, 3.3), (3805, -0.4)],
                 g3p=[(0, 0.0), (150, 0.0), (170, 4.0), (905, 4.0), (925, 0.0), (950, 0.0),
                      (990, 4.0), (2800, 4.0), (2810, 0.0), (3790, 0.0), (3800, 4.0)])
    status, figures, _ = _run(capsys, _write(tmp_path / "gates.txt", waves))
    assert status == 0
    dead, cover = _values(figures)
    assert dead == pytest.approx([-21.0, 671.0], abs=1e-3)
    assert cover == pytest.approx([78.0, -61.0, -16.0, 77.0], abs=1e-3)


def test_dead_time_either_side_of_limit(tmp_path, capsys):
    # Q2 starts on at 1721.5 ns and Q1 at 3730.5 ns, 700 ns less and more 0.5 ns
    waves = dict(SWAPS,
                 g1n=[(0, -0.4), (100, -0.4), (110, 3.3), (1000, 3.3), (1010, -0.4),
                      (3729.5, -0.4), (3739.5, 3.3)],
                 g1p=[(0, 4.0), (100, 4.0), (110, 0.0), (1004, 0.0), (1024, 4.0), (3734, 4.0),
                      (3744, 0.0)],
                 g2n=[(0, -0.4), (1723, -0.4), (1733, 3.3), (3012, 3.3), (3032, -0.4)],
                 g2p=[(0, 4.0), (1720.5, 4.0), (1730.5, 0.0), (3000, 0.0), (3010, 4.0)],
                 g3n=[(0, 3.3), (150, 3.3), (160, -0.4), (900, -0.4), (910, 3.3), (1800, 3.3),
                      (1810, -0.4), (2802, -0.4), (2832, 3.3), (3795, 3.3), (3805, -0.4)],
                 g3p=[(0, 0.0), (150, 0.0), (170, 4.0), (905, 4.0), (925, 0.0), (1800, 0.0),
                      (1840, 4.0), (2800, 4.0), (2810, 0.0), (3790, 0.0), (3800, 4.0)])
    status, figures, _ = _run(capsys, _write(tmp_path / "gates.txt", waves))
    assert status == 0
    assert figures["dead_ns"] == ["699.500", "700.500"]
    assert figures["cover_ns"] == ["78.000", "69.000", "172.000", "48.000"]


def test_hierarchical_names(tmp_path, capsys):
    names = {key: f"v(xchop.{key})" for key in NAMES}
    path = _write(tmp_path / "gates.txt", SWAPS, names)
    options = [option for key in NAMES for option in (f"--{key}", names[key])]
    status, figures, _ = _run(capsys, path, *options)
    assert status == 0
    assert _values(figures) == (pytest.approx(SWAPS_DEAD, abs=1e-3),
                                pytest.approx(SWAPS_COVER, abs=1e-3))


def test_min_swaps(tmp_path, capsys):
    path = _write(tmp_path / "gates.txt", SWAPS, stop=2000)
    status, figures, error = _run(capsys, path)
    assert status != 0
    assert "1 swaps" in error
    assert figures == {"dead_ns": [], "cover_ns": []}

    status, figures, _ = _run(capsys, path, "--min-swaps", "1")
    assert status == 0
    assert figures == {"dead_ns": ["479.000"], "cover_ns": ["78.000", "89.000"]}


# ------------------------------------------------------------------------------
# ngspice fixture
# ------------------------------------------------------------------------------

# ngspice writes the record from tests/cases/edges/swaps.sp, so that no waveform
# is committed.
@pytest.fixture(scope="module")
def record(cases, tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("swaps")
    shutil.copy(cases / "edges" / "swaps.sp", folder)
    subprocess.run(["ngspice", "-b", "swaps.sp"], cwd=folder, check=True, capture_output=True, timeout=60)
    return folder / "swaps.txt"


def test_ngspice_record(record, capsys):
    assert record.read_text().split("\n", 1)[0].split() == ["time", *(f"v({key})" for key in NAMES)]
    status, figures, _ = _run(capsys, record)
    assert status == 0
    dead, cover = _values(figures)
    assert dead == pytest.approx(SWAPS_DEAD, abs=1e-3)
    assert cover == pytest.approx(SWAPS_COVER, abs=1e-3)


def test_command_line(record):
    result = subprocess.run([sys.executable, "-m", "drosh.analysis.edges", str(record)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0
    figures = [line for line in result.stdout.splitlines() if " = " in line]
    assert figures == ["dead_ns = 479.000", "cover_ns = 78.000", "cover_ns = 89.000",
                       "dead_ns = 671.000", "cover_ns = 172.000", "cover_ns = 77.000"]


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def _edit(path, old, new, count=1):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))
    return path


def test_missing_file(tmp_path, capsys):
    status, _, error = _run(capsys, tmp_path / "absent.txt")
    assert status != 0
    assert "not found" in error


def test_missing_vector(tmp_path, capsys):
    path = _edit(_write(tmp_path / "gates.txt", SWAPS), "v(g3p)", "v(g3x)")
    status, _, error = _run(capsys, path)
    assert status != 0
    assert "v(g3p)" in error

    status, _, error = _run(capsys, _write(tmp_path / "gates.txt", SWAPS), "--phi", "v(vpos)")
    assert status != 0
    assert "v(vpos)" in error


@pytest.mark.parametrize("garbled", ["1.0e-0x", "nan", "-"])
def test_garbled_number(tmp_path, capsys, garbled):
    path = _write(tmp_path / "gates.txt", SWAPS)
    lines = path.read_text().splitlines()
    fields = lines[40].split()
    fields[3] = garbled
    lines[40] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    status, _, error = _run(capsys, path)
    assert status != 0
    assert ":41:" in error


FULL = " time " + " ".join(f"v({key})" for key in NAMES)


@pytest.mark.parametrize("header", [None, " time v(g1n) v(g1p)", FULL[len(" time "):],
                                    FULL.replace("v(g2n)", "1.0e-9")])
def test_bad_header(tmp_path, capsys, header):
    path = _write(tmp_path / "gates.txt", SWAPS)
    lines = path.read_text().splitlines()[1:]
    path.write_text("\n".join(lines if header is None else [header, *lines]) + "\n")
    status, _, error = _run(capsys, path)
    assert status != 0
    assert error


def test_header_without_single_scale(tmp_path, capsys):
    path = _edit(_write(tmp_path / "gates.txt", SWAPS), "v(g1n)", "time")
    status, _, error = _run(capsys, path)
    assert status != 0
    assert "wr_singlescale" in error


def test_time_not_rising(tmp_path, capsys):
    path = _write(tmp_path / "gates.txt", SWAPS)
    lines = path.read_text().splitlines()
    lines[20], lines[21] = lines[21], lines[20]
    path.write_text("\n".join(lines) + "\n")
    status, _, error = _run(capsys, path)
    assert status != 0
    assert "does not rise" in error


def test_gate_never_in_band(tmp_path, capsys):
    waves = dict(SWAPS, g3p=[(0, 0.0)])
    status, _, error = _run(capsys, _write(tmp_path / "gates.txt", waves))
    assert status != 0
    assert "g3p never reaches its off band" in error


def test_no_q3_pulse(tmp_path, capsys):
    waves = dict(SWAPS,
                 g3n=[(0, 3.3), (40, 3.3), (50, -0.4)],
                 g3p=[(0, 0.0), (40, 0.0), (60, 4.0)])
    status, figures, error = _run(capsys, _write(tmp_path / "gates.txt", waves))
    assert status != 0
    assert "no Q3 pulse" in error
    assert figures == {"dead_ns": [], "cover_ns": []}
