# ------------------------------------------------------------------------------
# drosh/analysis/edges.py      Dead time and Q3 cover from gate waveforms
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BAND      = 0.1
MIN_SWAPS = 2
SWITCHES  = ("q1", "q2", "q3")
VECTORS   = {"g1n": "v(g1n)", "g1p": "v(g1p)",
             "g2n": "v(g2n)", "g2p": "v(g2p)",
             "g3n": "v(g3n)", "g3p": "v(g3p)",
             "nlo": "v(nlo)", "nhi": "v(nhi)",
             "plo": "v(plo)", "phi": "v(phi)"}


class EdgeError(Exception):
    pass


@dataclass
class Swap:
    before: str
    after: str
    off_start: float
    off_end: float
    on_start: float
    on_end: float
    cover_start: float
    cover_end: float

    @property
    def dead(self):
        return self.on_start - self.off_end

    @property
    def covers(self):
        return self.off_start - self.cover_start, self.cover_end - self.on_end


# ------------------------------------------------------------------------------
# wrdata file
# ------------------------------------------------------------------------------

def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read(path, names=VECTORS):
    """Time and the named vectors of a wrdata file, by key of names."""
    path = Path(path)
    if not path.is_file():
        raise EdgeError(f"{path} not found")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise EdgeError(f"{path} is not a text file") from None

    # Header
    header = lines[0].split() if lines else []
    if not header or header[0].lower() != "time":
        raise EdgeError(f"{path}: the first line must name the columns from time on "
                        f"(set wr_vecnames before wrdata)")
    if any(_number(name) is not None for name in header):
        raise EdgeError(f"{path}: the header holds a number: {lines[0].strip()!r}")
    lowered = [name.lower() for name in header]
    if len(set(lowered)) != len(lowered):
        raise EdgeError(f"{path}: the header names a column twice "
                        f"(set wr_singlescale before wrdata)")

    # Columns of the vectors wanted
    index = {}
    for key, name in names.items():
        wanted = name.lower()
        if wanted not in lowered and f"v({wanted})" in lowered:
            wanted = f"v({wanted})"
        if wanted not in lowered:
            raise EdgeError(f"{path}: no vector {name} ({key}) among {' '.join(header[1:])}")
        index[key] = lowered.index(wanted)

    # Rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise EdgeError(f"{path}:{number}: {len(fields)} fields under a header of "
                            f"{len(header)}")
        values = [_number(field) for field in fields]
        if None in values:
            bad = fields[values.index(None)]
            raise EdgeError(f"{path}:{number}: {bad!r} is not a finite number")
        rows.append(values)
    if len(rows) < 2:
        raise EdgeError(f"{path}: fewer than two time points")

    table = np.array(rows)
    time = table[:, 0]
    steps = np.flatnonzero(np.diff(time) <= 0)
    if steps.size:
        row = steps[0] + 3
        raise EdgeError(f"{path}:{row}: time {time[steps[0] + 1]:.8e} does not rise "
                        f"from {time[steps[0]]:.8e}")
    return time, {key: table[:, column] for key, column in index.items()}


# ------------------------------------------------------------------------------
# Bands
# ------------------------------------------------------------------------------

def _distances(vectors, gate):
    """Distance outside the off band and outside the on band, each <= 0 inside.

    A gate beyond its rail counts as inside that rail's band, because the
    device is then further off or further on, not turning.
    """
    wave = vectors[gate]
    if gate.endswith("n"):
        low, high = vectors["nlo"], vectors["nhi"]
        rails = "nlo and nhi"
    else:
        low, high = vectors["plo"], vectors["phi"]
        rails = "plo and phi"
    swing = high - low
    if np.any(swing <= 0):
        raise EdgeError(f"the rails {rails} of {gate} do not open a swing at every time point")
    margin = BAND * swing
    if gate.endswith("n"):
        off, on = wave - (low + margin), (high - margin) - wave
    else:
        off, on = (high - margin) - wave, wave - (low + margin)

    for name, distance in (("off", off), ("on", on)):
        if not np.any(distance <= 0):
            raise EdgeError(f"{gate} never reaches its {name} band")
    return off, on


def _inside(time, distance):
    """Start and end of the part of each step where the distance is <= 0, NaN if none."""
    first, last = distance[:-1], distance[1:]
    left, right = time[:-1], time[1:]
    with np.errstate(divide="ignore", invalid="ignore"):
        crossing = left + (right - left) * (-first / (last - first))
    crossing = np.clip(crossing, left, right)

    start = np.where(first <= 0, left, np.where(last <= 0, crossing, np.nan))
    end = np.where(last <= 0, right, np.where(first <= 0, crossing, np.nan))
    return start, end


def spans(time, first, second):
    """Spans of time in which both distances are <= 0, linear between points."""
    start_a, end_a = _inside(time, first)
    start_b, end_b = _inside(time, second)
    start = np.fmax(start_a, start_b)
    end = np.fmin(end_a, end_b)
    start[np.isnan(start_a) | np.isnan(start_b)] = np.nan
    valid = start <= end

    # A span runs on across a time point that is itself inside the band
    point = (first <= 0) & (second <= 0)
    opens = np.flatnonzero(valid & ~np.concatenate(([False], point[1:-1])))
    closes = np.flatnonzero(valid & ~np.concatenate((point[1:-1], [False])))
    return [(start[a], end[b]) for a, b in zip(opens, closes)]


# ------------------------------------------------------------------------------
# Swaps
# ------------------------------------------------------------------------------

def states(time, vectors):
    """Fully-off and fully-on spans of each switch."""
    distances = {gate: _distances(vectors, gate) for gate in VECTORS if gate.startswith("g")}
    result = {}
    for k, switch in enumerate(SWITCHES, start=1):
        (n_off, n_on), (p_off, p_on) = distances[f"g{k}n"], distances[f"g{k}p"]
        result[switch] = {"off": spans(time, n_off, p_off), "on": spans(time, n_on, p_on)}
    return result


def _name(switch):
    return switch.upper()


def _cover(q3_on, window, off_start, on_end):
    """Q3 pulse for a swap: the one fully on when the swap starts, else the nearest."""
    candidates = [pulse for pulse in q3_on if pulse[0] < window[1] and pulse[1] > window[0]]
    if not candidates:
        return None
    for pulse in candidates:
        if pulse[0] <= off_start <= pulse[1]:
            return pulse
    low, high = min(off_start, on_end), max(off_start, on_end)
    return min(candidates, key=lambda pulse: max(pulse[0] - high, low - pulse[1], 0.0))


def swaps(time, vectors):
    """Every swap between Q1 and Q2 in time order."""
    found = states(time, vectors)
    begin, finish = time[0], time[-1]
    result = []

    for before, after in (("q1", "q2"), ("q2", "q1")):
        ons, offs = found[before]["on"], found[before]["off"]
        for index, off in enumerate(offs):
            if off[0] == begin:
                continue
            since = offs[index - 1][1] if index else begin
            earlier = [on for on in ons if since <= on[0] and on[1] <= off[0]]
            if not earlier:
                continue
            on = earlier[-1]
            restart = off[1]

            # Other switch starting on, nearest this one's turn-off
            starts = [span[1] for span in found[after]["off"]
                      if on[0] < span[1] < restart and span[1] < finish]
            if not starts:
                continue
            start = min(starts, key=lambda value: abs(value - off[0]))

            # Other switch fully on, or a glitch
            nexts = [span for span in found[after]["on"] if span[0] >= start]
            again = [span[0] for span in found[after]["off"] if span[0] > start]
            if again and (not nexts or again[0] < nexts[0][0]):
                raise EdgeError(f"{_name(after)} starts on at {start * 1e9:.3f} ns and is "
                                f"fully off again before it is fully on")
            if not nexts:
                continue
            after_on = nexts[0]

            # A Q3 pulse cut by either end of the record is measured to that
            # end, which can only shorten its cover.
            window = (on[0], after_on[1])
            pulse = _cover(found["q3"]["on"], window, on[1], after_on[0])
            if pulse is None:
                raise EdgeError(f"no Q3 pulse near the {_name(before)} to {_name(after)} "
                                f"swap at {off[0] * 1e9:.3f} ns")
            result.append(Swap(before, after, on[1], off[0], start, after_on[0], *pulse))

    return sorted(result, key=lambda swap: swap.off_end)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m drosh.analysis.edges")
    parser.add_argument("file", help="wrdata file of the gates and their rails")
    parser.add_argument("--min-swaps", type=int, default=MIN_SWAPS)
    for key, name in VECTORS.items():
        parser.add_argument(f"--{key}", default=name, metavar="NAME")
    args = parser.parse_args(argv)

    try:
        names = {key: getattr(args, key) for key in VECTORS}
        time, vectors = read(args.file, names)
        found = swaps(time, vectors)
        if len(found) < args.min_swaps:
            raise EdgeError(f"{len(found)} swaps between Q1 and Q2 in the record, "
                            f"fewer than {args.min_swaps}")
    except EdgeError as error:
        print(f"drosh.analysis.edges: {error}", file=sys.stderr)
        return 1

    for swap in found:
        print(f"{_name(swap.before)} to {_name(swap.after)}, "
              f"{_name(swap.before)} fully off at {swap.off_end * 1e9:.3f} ns")
        print(f"dead_ns = {swap.dead * 1e9:.3f}")
        for cover in swap.covers:
            print(f"cover_ns = {cover * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
