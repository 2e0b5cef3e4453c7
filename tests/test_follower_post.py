# ------------------------------------------------------------------------------
# tests/test_follower_post.py      Start-up, gain and loop of the follower benches
# ------------------------------------------------------------------------------

import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from drosh.analysis import follower

TAU  = 1e-6
BAND = 0.005

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def _write(path, columns, names=None):
    """A wrdata file as ngspice writes it, with a header line if names are given."""
    lines = [" " + "".join(f"{name:<16}" for name in names)] if names else []
    for row in zip(*columns):
        lines.append(" " + " ".join(f"{value:.8e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def _tran(path, time, vin, vout, header=True, single=False):
    if single:
        return _write(path, [time, vin, vout], header and ["time", "v(in)", "v(out)"])
    return _write(path, [time, vin, time, vout], header and ["time", "v(in)", "time", "v(out)"])


def _sweep(path, freq, transfer, name="v(out)", header=False):
    names = header and ["frequency", name, name]
    return _write(path, [freq, transfer.real, transfer.imag], names)


def _run(capsys, *args):
    status = follower.main([str(arg) for arg in args])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return status, figures, captured.err.splitlines()


def _failed(capsys, *args):
    """The one line on stderr of a run that must fail and print no figure."""
    status, figures, error = _run(capsys, *args)
    assert status != 0
    assert figures == {}
    assert len(error) == 1
    return error[0]


def _settling(error, time=None, stop=20 * TAU):
    """A run from 0 with IN at 1 V and OUT off it by error(t), every 10 ns."""
    time = np.linspace(0.0, stop, 2001) if time is None else time
    return time, np.ones_like(time), 1.0 + error(time)


def _decade(start, stop, points=20):
    return start * 10 ** (np.arange(0, math.log10(stop / start) * points + 0.5) / points)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("start", [1.0, -1.0, 0.1])
def test_settle_exponential(tmp_path, capsys, start):
    path = _tran(tmp_path / "startup.txt", *_settling(lambda t: start * np.exp(-t / TAU)))
    status, figures, _ = _run(capsys, "settle", path)
    assert status == 0
    expected = TAU * math.log(abs(start) / BAND) * 1e6
    assert figures["startup_us"] == [pytest.approx(expected, rel=0.01)]
    assert figures["startup_us"][0] == pytest.approx(expected, abs=1e-3)


def test_settle_ringing(tmp_path, capsys):
    # The last exit from the band is on the negative side, between two points
    def ring(t):
        return 0.5 * np.exp(-t / TAU) * np.cos(2 * np.pi * t / 1.3e-6)
    fine = np.linspace(0.0, 20 * TAU, 2_000_001)
    expected = fine[np.flatnonzero(np.abs(ring(fine)) > BAND)[-1]] * 1e6
    path = _tran(tmp_path / "startup.txt", *_settling(ring))
    status, figures, _ = _run(capsys, "settle", path)
    assert status == 0
    assert ring(expected * 1e-6 - 1e-8) < 0
    assert figures["startup_us"][0] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_at_band(tmp_path, capsys, sign):
    # 4.99 mV left at the end settles, where 0.1 V e^(-t/tau) is 10 uV; 5.01 mV never does
    def error(rest):
        return lambda t: sign * (0.1 * np.exp(-t / TAU) + rest)
    path = _tran(tmp_path / "startup.txt", *_settling(error(0.00499), stop=40 * TAU))
    status, figures, _ = _run(capsys, "settle", path)
    assert status == 0
    assert figures["startup_us"][0] == pytest.approx(TAU * math.log(0.1 / 1e-5) * 1e6, rel=0.01)

    path = _tran(tmp_path / "startup.txt", *_settling(error(0.00501), stop=40 * TAU))
    message = _failed(capsys, "settle", path)
    assert str(path) in message
    assert "never settles" in message
    assert "5.010 mV" in message


def test_settle_within_band_throughout(tmp_path, capsys):
    path = _tran(tmp_path / "startup.txt", *_settling(lambda t: 0.004 * np.cos(t / TAU)))
    assert _run(capsys, "settle", path)[:2] == (0, {"startup_us": [0.0]})


def test_settle_band_option(tmp_path, capsys):
    path = _tran(tmp_path / "startup.txt", *_settling(lambda t: np.exp(-t / TAU)))
    status, figures, _ = _run(capsys, "settle", path, "--band", "0.001")
    assert status == 0
    assert figures["startup_us"][0] == pytest.approx(math.log(1000), abs=1e-3)


def test_settle_several_files(tmp_path, capsys):
    paths = [_tran(tmp_path / f"startup_{k}.txt",
                   *_settling(lambda t, k=k: np.exp(-t / (k * TAU)), stop=40 * TAU))
             for k in (3, 1, 2)]
    status, figures, _ = _run(capsys, "settle", *paths)
    assert status == 0
    assert figures["startup_us"] == pytest.approx([k * math.log(200) for k in (3, 1, 2)],
                                                  abs=1e-3)


def test_settle_one_file_fails(tmp_path, capsys):
    good = _tran(tmp_path / "good.txt", *_settling(lambda t: np.exp(-t / TAU)))
    bad = _tran(tmp_path / "bad.txt", *_settling(lambda t: 0.01 + 0 * t))
    message = _failed(capsys, "settle", good, bad, good)
    assert "bad.txt" in message


@pytest.mark.parametrize("header", [True, False])
@pytest.mark.parametrize("single", [True, False])
def test_settle_layouts(tmp_path, capsys, header, single):
    waves = _settling(lambda t: np.exp(-t / TAU))
    path = _tran(tmp_path / "startup.txt", *waves, header=header, single=single)
    for names in ([], ["--vectors", "in,out"], ["--vectors", "v(in),v(out)"]):
        status, figures, _ = _run(capsys, "settle", path, *names)
        assert status == 0
        assert figures["startup_us"][0] == pytest.approx(math.log(200), abs=1e-3)


def test_settle_uic_start(tmp_path, capsys):
    # ngspice with uic writes its first point after 0; times stay from 0
    time = np.linspace(0.0, 20 * TAU, 2001)
    time[0] = 1e-10
    path = _tran(tmp_path / "startup.txt", *_settling(lambda t: np.exp(-t / TAU), time))
    status, figures, _ = _run(capsys, "settle", path)
    assert status == 0
    assert figures["startup_us"][0] == pytest.approx(math.log(200), abs=1e-3)


@pytest.mark.parametrize("names", ["time v(out) time v(x)", "time v(in) v(out) v(x)",
                                   "frequency v(in) frequency v(out)"])
def test_settle_wrong_vectors(tmp_path, capsys, names):
    path = _tran(tmp_path / "startup.txt", *_settling(lambda t: np.exp(-t / TAU)))
    lines = path.read_text().splitlines()
    path.write_text("\n".join([names, *lines[1:]]) + "\n")
    message = _failed(capsys, "settle", path)
    assert "startup.txt:1:" in message


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def _second_order(freq, peak_q=2.0, f0=1e6):
    s = 1j * freq / f0
    return 1 / (s ** 2 + s / peak_q + 1)


def test_ac_second_order(tmp_path, capsys):
    # |H| greatest at f0 sqrt(1 - 1/(2Q^2)), where it is Q / sqrt(1 - 1/(4Q^2))
    top = 1e6 * math.sqrt(1 - 1 / 8)
    freq = np.sort(np.append(_decade(13, 1e8), top))
    path = _sweep(tmp_path / "ac.txt", freq, _second_order(freq))
    status, figures, _ = _run(capsys, "ac", path)
    assert status == 0
    assert figures["peak"] == [pytest.approx(2 / math.sqrt(1 - 1 / 16), abs=1e-6)]
    assert figures["gain"] == [pytest.approx(abs(_second_order(1e4)), abs=2e-6)]


def test_ac_gain_between_points(tmp_path, capsys):
    # |H| falls linearly in log frequency, 1 to 0.9 from 1 kHz to 100 kHz; 10 kHz
    # is not a point, and the phase does not enter
    freq = np.array([1e3, 3e3, 2e4, 1e5])
    size = 1 - 0.05 * np.log10(freq / 1e3)
    path = _sweep(tmp_path / "ac.txt", freq, size * np.exp(-1j * freq / 1e4))
    status, figures, _ = _run(capsys, "ac", path)
    assert status == 0
    assert figures == {"gain": [0.95], "peak": [1.0]}

    status, figures, _ = _run(capsys, "ac", path, "--freq", "1e5")
    assert figures == {"gain": [0.9], "peak": [1.0]}


@pytest.mark.parametrize("early, late", [(1.2, 1.1), (1.1, 1.2), (1.0001, 1.0002),
                                         (1.0002, 1.0001)])
def test_ac_greatest_of_two_peaks(tmp_path, capsys, early, late):
    freq = _decade(10, 1e8)
    bumps = [(1e3, early), (1e6, late)]
    size = 1.0 + sum((height - 1) * np.exp(-np.log10(freq / at) ** 2 / 0.01)
                     for at, height in bumps)
    path = _sweep(tmp_path / "ac.txt", freq, size * np.exp(-1j * freq / 1e7))
    status, figures, _ = _run(capsys, "ac", path)
    assert status == 0
    assert figures["peak"] == [pytest.approx(max(early, late), abs=1e-6)]


@pytest.mark.parametrize("falling", [True, False])
def test_ac_peak_at_either_end(tmp_path, capsys, falling):
    freq = _decade(10, 1e8)
    size = 1 / (1 + freq / 1e6) if falling else 1 + freq / 1e9
    status, figures, _ = _run(capsys, "ac", _sweep(tmp_path / "ac.txt", freq, size + 0j))
    assert status == 0
    assert figures["peak"] == [pytest.approx(size[0] if falling else size[-1], abs=1e-6)]


def test_ac_several_files(tmp_path, capsys):
    freq = _decade(10, 1e8)
    paths = [_sweep(tmp_path / f"ac_{q}.txt", freq, _second_order(freq, q), header=True)
             for q in (0.5, 2.0)]
    status, figures, _ = _run(capsys, "ac", *paths)
    assert status == 0
    assert figures["peak"] == pytest.approx([np.abs(_second_order(freq, q)).max()
                                             for q in (0.5, 2.0)], abs=1e-6)
    assert len(figures["gain"]) == 2


@pytest.mark.parametrize("start, stop", [(2e4, 1e8), (10, 9e3)])
def test_ac_frequency_outside_sweep(tmp_path, capsys, start, stop):
    freq = _decade(start, stop)
    message = _failed(capsys, "ac", _sweep(tmp_path / "ac.txt", freq, _second_order(freq)))
    assert "outside the sweep" in message


def test_ac_frequency_at_end_of_sweep(tmp_path, capsys):
    freq = _decade(1e4, 1e8)
    status, figures, _ = _run(capsys, "ac", _sweep(tmp_path / "ac.txt", freq, _second_order(freq)))
    assert status == 0
    assert figures["gain"] == [pytest.approx(abs(_second_order(1e4)), abs=1e-6)]


def test_ac_magnitude_alone_fails(tmp_path, capsys):
    # wrdata FILE mag(v(out)) writes two columns, without the phase
    freq = _decade(10, 1e8)
    path = _write(tmp_path / "ac.txt", [freq, np.abs(_second_order(freq))])
    assert "2 columns, not 3" in _failed(capsys, "ac", path)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def _two_poles(freq, gain=1000.0, first=1e3, second=1.5e6):
    return gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def _crossing(gain=1000.0, first=1e3, second=1.5e6):
    """Unity-gain frequency and phase margin of _two_poles, from |T|^2 = 1 in f^2."""
    square = max(np.roots([1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2,
                           1 - gain ** 2]).real)
    ugf = math.sqrt(square)
    return ugf, 180 - math.degrees(math.atan(ugf / first) + math.atan(ugf / second))


@pytest.mark.parametrize("second", [1.5e6, 5e5, 1e8])
def test_loop_two_poles(tmp_path, capsys, second):
    freq = _decade(13, 1e9)
    path = _sweep(tmp_path / "loop.txt", freq, _two_poles(freq, second=second), "T", True)
    status, figures, _ = _run(capsys, "loop", path)
    assert status == 0
    ugf, margin = _crossing(second=second)
    assert figures["pm_deg"][0] == pytest.approx(margin, abs=0.1)
    assert figures["ugf_hz"][0] == pytest.approx(ugf, rel=0.005)


def test_loop_negative_margin(tmp_path, capsys):
    # Three poles put the phase past -180 deg at the crossing: the margin is
    # negative and not read from the wrapped angle
    freq = _decade(13, 1e9)
    gain = _two_poles(freq, second=3e5) / (1 + 1j * freq / 3e5)
    status, figures, _ = _run(capsys, "loop", _sweep(tmp_path / "loop.txt", freq, gain, "T"))
    assert status == 0
    fine = _decade(1e5, 1e7, 100000)
    exact = fine[np.argmin(np.abs(np.abs(_two_poles(fine, second=3e5)
                                         / (1 + 1j * fine / 3e5)) - 1))]
    phase = -math.degrees(math.atan(exact / 1e3) + 2 * math.atan(exact / 3e5))
    assert figures["pm_deg"][0] == pytest.approx(180 + phase, abs=0.2)
    assert figures["pm_deg"][0] < 0


@pytest.mark.parametrize("gain, cause", [(0.5, "never crosses 1"), (1e9, "never crosses 1")])
def test_loop_no_crossing(tmp_path, capsys, gain, cause):
    freq = _decade(13, 1e7)
    path = _sweep(tmp_path / "loop.txt", freq, _two_poles(freq, gain, second=1e9), "T")
    assert cause in _failed(capsys, "loop", path)


def test_loop_crosses_three_times(tmp_path, capsys):
    freq = _decade(13, 1e9)
    dip = 1 - 0.995 * np.exp(-np.log10(freq / 1e4) ** 2 / 0.02)
    path = _sweep(tmp_path / "loop.txt", freq, _two_poles(freq, 1e4, 10, 1e9) * dip, "T")
    assert "crosses 1 3 times" in _failed(capsys, "loop", path)


def test_loop_of_wrong_sign(tmp_path, capsys):
    freq = _decade(13, 1e9)
    path = _sweep(tmp_path / "loop.txt", freq, -_two_poles(freq), "T")
    assert "give T, not -T" in _failed(capsys, "loop", path)


# ------------------------------------------------------------------------------
# ngspice fixture
# ------------------------------------------------------------------------------

# ngspice writes the three files from tests/cases/follower/follower.sp
@pytest.fixture(scope="module")
def record(cases, tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("follower")
    shutil.copy(cases / "follower" / "follower.sp", folder)
    subprocess.run(["ngspice", "-b", "follower.sp"], cwd=folder, check=True,
                   capture_output=True, timeout=120)
    return folder


def _closed(freq):
    loop = _two_poles(freq)
    return loop / (1 + loop)


def _step_error(time, step=0.1, gain=1000.0, first=1e3, second=1.5e6):
    """OUT less IN after a step of IN, from the poles of T/(1+T)."""
    one, two = 2 * np.pi * first, 2 * np.pi * second
    poles = np.roots([1, one + two, (1 + gain) * one * two])
    scale = gain * one * two
    out = scale / np.prod(-poles) + sum(
        (scale / (pole * (pole - other)) * np.exp(pole * time)).real
        for pole, other in (poles, poles[::-1]))
    return step * out - step


def test_ngspice_layouts(record):
    assert len(record.joinpath("startup.txt").read_text().split("\n", 1)[0].split()) == 4
    assert len(record.joinpath("ac.txt").read_text().split("\n", 1)[0].split()) == 3
    assert record.joinpath("loop.txt").read_text().split("\n", 1)[0].split() == \
        ["frequency", "T", "T"]


def test_ngspice_record(record, capsys):
    status, figures, _ = _run(capsys, "settle", record / "startup.txt")
    assert status == 0
    fine = np.linspace(0.0, 10e-6, 1_000_001)
    expected = fine[np.flatnonzero(np.abs(_step_error(fine)) > BAND)[-1]] * 1e6
    assert figures["startup_us"][0] == pytest.approx(expected, rel=0.01)

    status, figures, _ = _run(capsys, "ac", record / "ac.txt")
    assert status == 0
    freq = np.loadtxt(record / "ac.txt")[:, 0]
    assert 1e4 not in freq
    assert figures["gain"][0] == pytest.approx(abs(_closed(1e4)), abs=1e-5)
    assert figures["peak"][0] == pytest.approx(np.abs(_closed(freq)).max(), abs=1e-5)

    status, figures, _ = _run(capsys, "loop", record / "loop.txt")
    assert status == 0
    ugf, margin = _crossing()
    assert figures["pm_deg"][0] == pytest.approx(margin, abs=0.1)
    assert figures["ugf_hz"][0] == pytest.approx(ugf, rel=0.005)


def test_command_line(record):
    result = subprocess.run([sys.executable, "-m", "drosh.analysis.follower", "ac",
                             str(record / "ac.txt"), str(record / "ac.txt"), "--freq", "1e4"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["gain = 0.999018", "peak = 1.031694"] * 2

    result = subprocess.run([sys.executable, "-m", "drosh.analysis.follower", "settle",
                             str(record / "absent.txt")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.splitlines() == [
        f"drosh.analysis.follower: {record / 'absent.txt'} not found"]


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def _file(tmp_path, mode):
    """A good file of each mode, without a header line."""
    if mode == "settle":
        return _tran(tmp_path / "run.txt", *_settling(lambda t: np.exp(-t / TAU)), header=False)
    freq = _decade(13, 1e8)
    return _sweep(tmp_path / "run.txt", freq, _two_poles(freq), "T")


def _edit(path, row, column, text):
    lines = path.read_text().splitlines()
    fields = lines[row].split()
    if column is None:
        fields = fields[:-1]
    else:
        fields[column] = text
    lines[row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    return path


MODES = ["settle", "ac", "loop"]


@pytest.mark.parametrize("mode", MODES)
def test_good_file_of_each_mode(tmp_path, capsys, mode):
    assert _run(capsys, mode, _file(tmp_path, mode))[0] == 0


@pytest.mark.parametrize("mode", MODES)
def test_missing_file(tmp_path, capsys, mode):
    assert "absent.txt not found" in _failed(capsys, mode, tmp_path / "absent.txt")


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("text", ["", "\n \n"])
def test_empty_file(tmp_path, capsys, mode, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    assert "run.txt is empty" in _failed(capsys, mode, path)


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("header", [True, False])
def test_one_point(tmp_path, capsys, mode, header):
    path = _file(tmp_path, mode)
    names = {"settle": " time v(in) time v(out)", "ac": " frequency v(out) v(out)",
             "loop": " frequency T T"}[mode]
    path.write_text("\n".join([names] * header + path.read_text().splitlines()[:1]) + "\n")
    assert "run.txt: fewer than two points" in _failed(capsys, mode, path)


def test_not_text(tmp_path, capsys):
    path = tmp_path / "run.txt"
    path.write_bytes(b"\xff\xfe\x00")
    assert "not a text file" in _failed(capsys, "settle", path)


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("text", ["1.0e-0x", "nan", "NaN", "inf", "-", "1,5"])
def test_garbled_number(tmp_path, capsys, mode, text):
    path = _edit(_file(tmp_path, mode), 40, 1, text)
    message = _failed(capsys, mode, path)
    assert "run.txt:41:" in message
    assert "not a finite number" in message


@pytest.mark.parametrize("mode", MODES)
def test_garbled_first_line(tmp_path, capsys, mode):
    path = _edit(_file(tmp_path, mode), 0, 0, "1.0e-0x")
    assert "run.txt:1:" in _failed(capsys, mode, path)


@pytest.mark.parametrize("mode, cause", [("settle", "3 columns, not 4"),
                                         ("ac", "2 columns, not 3"), ("loop", "2 columns, not 3")])
def test_short_line(tmp_path, capsys, mode, cause):
    path = _edit(_file(tmp_path, mode), 40, None, "")
    assert f"run.txt:41: {cause}" in _failed(capsys, mode, path)


@pytest.mark.parametrize("mode, count", [("settle", 2), ("settle", 5), ("ac", 4), ("ac", 6),
                                         ("loop", 2), ("loop", 5)])
def test_wrong_column_count(tmp_path, capsys, mode, count):
    rows = np.arange(1, 11)[:, None] * np.ones(count)
    path = _write(tmp_path / "run.txt", rows.T)
    assert f"run.txt:1: {count} columns, not" in _failed(capsys, mode, path)


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("equal", [True, False])
def test_scale_not_rising(tmp_path, capsys, mode, equal):
    # Line 22 repeats the scale of line 21, or the two are swapped
    path = _file(tmp_path, mode)
    lines = path.read_text().splitlines()
    lines[20], lines[21] = (lines[20], lines[20]) if equal else (lines[21], lines[20])
    path.write_text("\n".join(lines) + "\n")
    message = _failed(capsys, mode, path)
    assert "does not rise" in message
    assert "run.txt:22:" in message


def test_paired_scales_differ(tmp_path, capsys):
    path = _edit(_file(tmp_path, "settle"), 40, 2, "1.0")
    assert "time columns differ" in _failed(capsys, "settle", path)


def test_sweep_from_zero(tmp_path, capsys):
    freq = np.append(0.0, _decade(10, 1e8))
    path = _sweep(tmp_path / "ac.txt", freq, _second_order(freq))
    assert "not above 0" in _failed(capsys, "ac", path)


@pytest.mark.parametrize("args", [["settle", "--band", "0"], ["settle", "--band", "nan"],
                                  ["settle", "--vectors", "in"], ["ac", "--freq", "-1"]])
def test_bad_options(tmp_path, capsys, args):
    path = _file(tmp_path, args[0])
    with pytest.raises(SystemExit) as exit:
        follower.main([*args, str(path)])
    assert exit.value.code != 0
