# ------------------------------------------------------------------------------
# tests/test_follower_loop.py      Follower peak against its Tian loop gain
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from drosh.analysis import follower
from drosh.bench import compose, ngspice

ROOT  = Path(__file__).resolve().parents[1]
DECK  = ROOT / "tests" / "cases" / "follower" / "loop_probe.sp"
SPICE = ROOT / "build" / "spice"
DEVICE = re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5\b", re.IGNORECASE)


def split_feedback(netlist):
    """follower_fb: the follower with every gate on OUT moved to a port FB."""
    lines, inside, moved = [], False, 0
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "follower"]:
            inside = True
            line = line.replace(".subckt follower", ".subckt follower_fb", 1)
            words = line.split()
            line = " ".join(words[:4] + ["FB"] + words[4:])
        elif inside and words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0] in "xX" and DEVICE.search(line) and words[2] == "OUT":
            words[2] = "FB"
            line = " ".join(words)
            moved += 1
        lines.append(line)
    if not moved:
        raise AssertionError("no gate of the follower's schematic is on OUT")
    return "\n".join(lines) + "\n", moved


def closed_loop(freq, gain):
    return np.abs(gain / (1 + gain))


def bandwidth(freq, size):
    below = np.flatnonzero(size < size[0] / np.sqrt(2))
    return freq[below[0]]


def test_split_moves_only_gates_on_out():
    text = (".subckt follower IN OUT VDDA VSS\n"
            "XA1 A1 OUT TN VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=10\n"
            "XA2 OUT XN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2\n"
            ".ends\n")
    split, moved = split_feedback(text)
    assert moved == 1
    assert ".subckt follower_fb IN OUT FB VDDA VSS" in split
    assert "XA1 A1 FB TN VSS" in split and "XA2 OUT XN VSS VSS" in split


def test_split_without_gate_on_out_fails():
    with pytest.raises(AssertionError):
        split_feedback(".subckt follower IN OUT VDDA VSS\n.ends\n")


def test_closed_loop_peak_matches_tian_loop_gain(tmp_path):
    for cell in ("follower", "sw_tg"):
        assert (SPICE / f"{cell}.spice").is_file(), f"build/spice/{cell}.spice missing: make layout"
    netlist = (SPICE / "follower.spice").read_text()
    split, _ = split_feedback(netlist)
    cells = [netlist, split, (SPICE / "sw_tg.spice").read_text()]
    ngspice(compose(DECK.read_text(), cells, corner="tt", vdd=3.3, temp=27), tmp_path)

    pm, ugf = follower.loop(tmp_path / "loop.txt", "T")
    freq, measured = follower._sweep(tmp_path / "closed.txt", "v(out)")
    sweep, gain = follower._sweep(tmp_path / "loop.txt", "T")
    predicted = closed_loop(sweep, gain)
    print(f"phase margin {pm:.1f} deg at {ugf:.4g} Hz; peak {np.abs(measured).max():.6f} "
          f"closed, {predicted.max():.6f} from T")

    # A factor of 2 in the loop gain moves the bandwidth by about 2 and, at this
    # margin, the peak by far more than the tolerance.
    assert abs(np.abs(measured).max() - predicted.max()) < 2e-3
    ratio = bandwidth(freq, np.abs(measured)) / bandwidth(sweep, predicted)
    assert 0.8 < ratio < 1.25
    assert 0.5 < bandwidth(sweep, predicted) / ugf < 2.5


# ------------------------------------------------------------------------------
# Start-up against the hand calculation of doc/follower.md Section 3.5
# ------------------------------------------------------------------------------

RAMP    = 10e-6
GBW     = 0.36e6
SLEW    = 0.36e-6 / 6e-12
LINEAR  = 0.1


def startup_estimate(deviation, pairs, band=follower.BAND):
    """Time after the ramp: slew down to the linear range, then settle into the band.

    Each conducting pair adds half its tail current to the slew current and
    its transconductance to the loop's, so one pair alone halves both.
    """
    size = abs(deviation)
    slewing = max(size - LINEAR, 0.0) / (SLEW * pairs)
    tau = 1 / (2 * np.pi * GBW * pairs / 2)
    return slewing + tau * np.log(max(min(size, LINEAR), band) / band)


def test_startup_estimate_counts_slew_and_settling():
    assert startup_estimate(0.0, 2) == pytest.approx(0.0)
    tau = 1 / (2 * np.pi * GBW)
    assert startup_estimate(0.36, 2) == pytest.approx(0.26 / (2 * SLEW) + tau * np.log(20))
    assert startup_estimate(0.36, 1) > 1.9 * startup_estimate(0.36, 2)
    assert startup_estimate(-0.36, 1) == startup_estimate(0.36, 1)


def test_startup_matches_hand_calculation(tmp_path):
    for cell in ("follower", "sw_tg"):
        assert (SPICE / f"{cell}.spice").is_file(), f"build/spice/{cell}.spice missing: make layout"
    deck = (ROOT / "benches" / "follower_startup.sp").read_text()
    cells = [(SPICE / name).read_text() for name in ("follower.spice", "sw_tg.spice")]
    ngspice(compose(deck, cells, corner="tt", vdd=3.3, temp=27), tmp_path, timeout=300)

    files = sorted(tmp_path.glob("startup_*.txt"))
    assert len(files) == 6
    for path in files:
        level = float(path.name.split("_")[1])
        pairs = 2 if 1.0 < level < 2.0 else 1
        time, columns = follower.read(path, "time", [("v(in)", 1), ("v(out)", 1)])
        deviation = float(np.interp(RAMP, time, columns[:, 1] - columns[:, 0]))
        measured = follower.settle(path) - RAMP
        estimate = startup_estimate(deviation, pairs)
        print(f"{path.name}: {measured * 1e6:.2f} us after the ramp, estimate "
              f"{estimate * 1e6:.2f} us from {deviation * 1e3:.0f} mV")
        assert 0.5 < measured / estimate < 2
