# ------------------------------------------------------------------------------
# drosh/analysis/follower.py      Start-up, gain and loop of the follower benches
# ------------------------------------------------------------------------------

"""Figures of the follower benches from their ngspice wrdata files.

Each file is one wrdata statement, written with or without set wr_vecnames
(a first line of names, then checked) and set wr_singlescale:

  settle  wrdata FILE v(in) v(out)  time v(in) time v(out), or time v(in) v(out)
  ac      wrdata FILE v(out)        frequency, real and imaginary part of v(out),
                                    the transfer OUT/IN with IN driven by ac 1
  loop    wrdata FILE T             frequency, real and imaginary part of the loop
                                    gain T, positive at low frequency (closed loop
                                    T/(1+T)), as a Tian probe gives it
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

BAND    = 0.005
FREQ    = 1e4
VECTORS = "v(in),v(out)"


class FollowerError(Exception):
    pass


# ------------------------------------------------------------------------------
# wrdata file
# ------------------------------------------------------------------------------

def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def _same(field, name):
    return field.lower() in (name.lower(), f"v({name.lower()})")


def read(path, scale, vectors):
    """Scale and value columns of a wrdata file of vectors, (name, width) each.

    A complex vector has a width of 2, its real and imaginary part. The file
    has its scale once (wr_singlescale) or before each vector, and may start
    with a line of names (wr_vecnames), which must then be the vectors'.
    """
    path = Path(path)
    if not path.is_file():
        raise FollowerError(f"{path} not found")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise FollowerError(f"{path} is not a text file") from None
    lines = [(number, line.split()) for number, line in enumerate(lines, start=1)
             if line.strip()]
    if not lines:
        raise FollowerError(f"{path} is empty")

    # Layouts, as names of columns
    names = [name for name, width in vectors for _ in range(width)]
    single = [scale, *names]
    paired = [column for name, width in vectors for column in [scale] + [name] * width]
    layouts = [single] if single == paired else [single, paired]
    expected = " or ".join(f"{len(layout)} ({' '.join(layout)})" for layout in layouts)

    # Header
    first = lines[0][1]
    header = first[0].lower() == scale
    layout = next((layout for layout in layouts if len(layout) == len(first) and
                   (not header or all(map(_same, first, layout)))), None)
    if layout is None:
        found = f"columns {' '.join(first)}" if header else f"{len(first)} columns"
        raise FollowerError(f"{path}:{lines[0][0]}: {found}, not {expected}")
    if header:
        lines = lines[1:]

    # Rows
    rows = []
    for number, fields in lines:
        if len(fields) != len(layout):
            raise FollowerError(f"{path}:{number}: {len(fields)} columns, not {len(layout)}")
        values = [_number(field) for field in fields]
        if None in values:
            bad = fields[values.index(None)]
            raise FollowerError(f"{path}:{number}: {bad!r} is not a finite number")
        rows.append(values)
    if len(rows) < 2:
        raise FollowerError(f"{path}: fewer than two points")

    table = np.array(rows)
    scales = [index for index, name in enumerate(layout) if name == scale]
    values = [index for index, name in enumerate(layout) if name != scale]
    if not np.array_equal(table[:, scales], np.repeat(table[:, :1], len(scales), axis=1)):
        raise FollowerError(f"{path}: the {scale} columns differ")
    steps = np.flatnonzero(np.diff(table[:, 0]) <= 0)
    if steps.size:
        row = lines[steps[0] + 1][0]
        raise FollowerError(f"{path}:{row}: {scale} {table[steps[0] + 1, 0]:.8e} does not "
                            f"rise from {table[steps[0], 0]:.8e}")
    return table[:, 0], table[:, values]


def _sweep(path, vector):
    """Frequency and complex vector of an ac file."""
    freq, columns = read(path, "frequency", [(vector, 2)])
    if freq[0] <= 0:
        raise FollowerError(f"{path}: the sweep starts at {freq[0]:.8e} Hz, not above 0")
    return freq, columns[:, 0] + 1j * columns[:, 1]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def settle(path, band=BAND, vectors=("v(in)", "v(out)")):
    """Time from 0 after which |out - in| stays within band, in s.

    A run that ngspice writes from a first time point after 0 (uic) and that is
    within band throughout settles at that first point.
    """
    time, columns = read(path, "time", [(name, 1) for name in vectors])
    error = columns[:, 1] - columns[:, 0]
    outside = np.flatnonzero(np.abs(error) > band)
    if not outside.size:
        return time[0]
    last = outside[-1]
    if last == len(time) - 1:
        raise FollowerError(f"{path}: never settles, |{vectors[1]} - {vectors[0]}| is "
                            f"{abs(error[-1]) * 1e3:.3f} mV at the end ({time[-1]:.8e} s), "
                            f"outside {band * 1e3:.3f} mV")

    # Last crossing out of the band, linear between its two points
    before, after = error[last], error[last + 1]
    edge = math.copysign(band, before)
    return time[last] + (time[last + 1] - time[last]) * (before - edge) / (before - after)


def ac(path, freq=FREQ, vector="v(out)"):
    """|H| at freq, interpolated on log frequency, and the greatest |H| of the sweep."""
    sweep, transfer = _sweep(path, vector)
    if not sweep[0] <= freq <= sweep[-1]:
        raise FollowerError(f"{path}: {freq:.8e} Hz is outside the sweep, "
                            f"{sweep[0]:.8e} to {sweep[-1]:.8e} Hz")
    size = np.abs(transfer)
    return float(np.interp(math.log(freq), np.log(sweep), size)), float(size.max())


def loop(path, vector="T"):
    """Phase margin in degrees and unity-gain frequency in Hz of a loop gain."""
    sweep, gain = _sweep(path, vector)
    size, phase = np.abs(gain), np.unwrap(np.angle(gain))
    if abs(phase[0]) >= math.pi / 2:
        raise FollowerError(f"{path}: T has a phase of {math.degrees(phase[0]):.1f} deg at "
                            f"{sweep[0]:.8e} Hz, not within 90 deg of 0 (give T, not -T)")
    above = size > 1
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if not crossings.size:
        raise FollowerError(f"{path}: |T| never crosses 1, {size[0]:.6g} to {size[-1]:.6g} "
                            f"over the sweep")
    if crossings.size > 1:
        raise FollowerError(f"{path}: |T| crosses 1 {crossings.size} times, near " +
                            ", ".join(f"{sweep[index]:.4g}" for index in crossings) + " Hz")
    index = crossings[0]
    if not above[index]:
        raise FollowerError(f"{path}: |T| rises through 1 near {sweep[index]:.4g} Hz")

    # Crossing of log |T| on log frequency, phase at the same fraction
    pair = slice(index, index + 2)
    logs = np.log(size[pair])
    share = logs[0] / (logs[0] - logs[1])
    ugf = math.exp(np.interp(share, (0, 1), np.log(sweep[pair])))
    return 180 + math.degrees(np.interp(share, (0, 1), phase[pair])), ugf


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m drosh.analysis.follower")
    modes = parser.add_subparsers(dest="mode", required=True)
    one = modes.add_parser("settle", help="start-up time of v(out) to v(in)")
    one.add_argument("files", nargs="+", metavar="FILE")
    one.add_argument("--band", type=float, default=BAND, help="volts, default %(default)s")
    one.add_argument("--vectors", default=VECTORS, help="IN,OUT, default %(default)s")
    two = modes.add_parser("ac", help="gain at a frequency and peak of the closed loop")
    two.add_argument("files", nargs="+", metavar="FILE")
    two.add_argument("--freq", type=float, default=FREQ, help="Hz, default %(default)s")
    two.add_argument("--vector", default="v(out)")
    three = modes.add_parser("loop", help="phase margin and unity-gain frequency of T")
    three.add_argument("files", nargs="+", metavar="FILE")
    three.add_argument("--vector", default="T")
    args = parser.parse_args(argv)

    if args.mode == "settle":
        vectors = tuple(args.vectors.split(","))
        if len(vectors) != 2 or not all(vectors) or not args.band > 0:
            parser.error("--vectors takes two names IN,OUT and --band a value above 0")
    elif args.mode == "ac" and not args.freq > 0:
        parser.error("--freq takes a value above 0")

    lines, failed = [], False
    for path in args.files:
        try:
            if args.mode == "settle":
                lines.append(f"startup_us = {settle(path, args.band, vectors) * 1e6:.3f}")
            elif args.mode == "ac":
                gain, peak = ac(path, args.freq, args.vector)
                lines += [f"gain = {gain:.6f}", f"peak = {peak:.6f}"]
            else:
                margin, ugf = loop(path, args.vector)
                lines += [f"pm_deg = {margin:.2f}", f"ugf_hz = {ugf:.1f}"]
        except FollowerError as error:
            print(f"drosh.analysis.follower: {error}", file=sys.stderr)
            failed = True
    if failed:
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
