# ------------------------------------------------------------------------------
# drosh/analysis/sizing.py      Q1 to Q3 and Cc from the rows
# ------------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from drosh.analysis import ct, injection
from drosh.bench import SimulationError, compose, figures, ngspice
from drosh.analysis.equations import EquationError, c_total, db, efficiency, efficiency_ideal, tau_of
from drosh.kit import Kit, KitError
from drosh.netlist import NetlistError
from drosh.primitives import ParameterError
from drosh.cells.switch import SwitchCell

ROOT    = Path(__file__).resolve().parents[2]
LIMITS  = ROOT / "signoff" / "chopper.limits.toml"
RON     = ROOT / "benches" / "switch_ron.sp"
LEAKAGE = ROOT / "benches" / "sizing_leakage.sp"

# VDDA points of the turn-off charge grid
SUPPLIES = (3.0, 3.5, 4.0, 4.5, 5.0, 5.5)

# Timing and loads of the block
PERIOD  = 100e-6
T_ON    = 2.34e-6
C_A     = 1e-12
R_S     = 1e6
LEAK_T  = 125

# Gate-off rails (plan Section 1.7). The leakage rows take the least favourable
# end of each window, VNEG highest and VPOS lowest; the turn-off charge takes
# every end, since a deeper VNEG or a higher VPOS swings the gates further.
VNEG_WINDOW = (-0.6, -0.4)
VPOS_WINDOW = (3.3, 5.5)
VNEG        = VNEG_WINDOW[1]
VPOS        = VPOS_WINDOW[0]
RAILS       = [(vneg, vpos) for vneg in VNEG_WINDOW for vpos in VPOS_WINDOW]

# Input range, the step of IN from REF in the leakage bench, and the greatest
# gate voltage to source or drain
TOP      = 3.0
DELTA    = 0.01
GATE_MAX = 5.5

# One cap_mim_m3_1 unit of 1 x 1 um at tt (doc/primitives.md), the buildable Cc
# of plan Section 1.1 on a VDDD swing
CC_UNIT = 2.645e-15

# The follower is not built yet, so the bootstrapped C_T takes the gain that
# its own row guarantees at 10 kHz.
GAIN    = 0.99

# Limits and budgets the sizing works to. ron is sized to 90 % of its row to
# leave room for the wiring resistance that extraction adds.
RON_ROW      = 10.0
RON_MAX      = 0.9 * RON_ROW
LEAK_MAX     = 50.0
SWITCH_MAX   = {"boot": 15.0, "fixed": 7.0}
CT_MAX       = 8.7e-12
EFFICIENCY   = -1.0

# Gate length of every nfet, and of a pfet until the off-switch budget needs
# more. A longer gate needs a wider device for the same ron, and the junctions
# that set leakage_fixed grow with the width.
LENGTH  = 0.5


# ngspice runs at once, each in its own folder and on one thread
WORKERS = 4


class SizingError(Exception):
    def __init__(self, message, trials=()):
        super().__init__(message)
        self.trials = list(trials)


def _each(function, items):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(function, items))


# ------------------------------------------------------------------------------
# Candidates and corners
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Candidate:
    w: float
    nfet_fingers: int = 2
    pfet_fingers: int = 2
    l: float = LENGTH
    pfet_l: float = LENGTH

    def cell(self, kit):
        return SwitchCell(kit, nfet=dict(w=self.w, l=self.l, fingers=self.nfet_fingers),
                          pfet=dict(w=self.w, l=self.pfet_l, fingers=self.pfet_fingers))

    def spice(self, kit, name):
        return self.cell(kit).spice(name)

    def __str__(self):
        return (f"nfet {self.nfet_fingers} x {self.w:g}/{self.l:g}, "
                f"pfet {self.pfet_fingers} x {self.w:g}/{self.pfet_l:g}")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vddd: float = 1.8


def corners(path=LIMITS):
    """The lock's corners."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the corners of {path}: {error}") from None
    try:
        found = [Corner(entry["name"], entry["process"], float(entry["vdd"]),
                        float(entry["temp"]), float(entry["params"]["vddd"]))
                 for entry in table.get("corner", [])]
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: a corner lacks its name, process, vdd, temp or "
                          f"params.vddd ({error})") from None
    if not found:
        raise SizingError(f"{path} names no corner")
    return found


def hot(corner_list):
    """Each process and supply of the lock once, at the leakage rows' 125 C."""
    seen, found = set(), []
    for corner in corner_list:
        key = (corner.process, corner.vdd)
        if key not in seen:
            seen.add(key)
            found.append(Corner(f"{corner.process}_{corner.vdd:g}V_125C", corner.process,
                                corner.vdd, LEAK_T, corner.vddd))
    return found


# ------------------------------------------------------------------------------
# Figures and the choice
# ------------------------------------------------------------------------------

@dataclass
class Figure:
    row: str
    corner: str
    value: float
    limit: float

    @property
    def met(self):
        return self.value <= self.limit

    @property
    def margin(self):
        """Fraction of the limit left, or the distance itself for a limit of 0."""
        if self.limit == 0:
            return self.limit - self.value
        return (self.limit - self.value) / abs(self.limit)

    def describe(self):
        left = (f"{self.margin:+.3f}" if self.limit == 0 else f"{self.margin * 100:+.1f} %")
        return (f"{self.row:24s} {self.value:9.3f} at {self.corner:18s} limit {self.limit:7.3g}"
                f"  margin {left}{'' if self.met else '  MISSED'}")


@dataclass
class Trial:
    candidate: Candidate
    figures: list = field(default_factory=list)

    def worst(self, row):
        rows = [figure for figure in self.figures if figure.row == row]
        if not rows:
            raise SizingError(f"{self.candidate}: no figure for {row}")
        return min(rows, key=lambda figure: figure.margin)

    def meets(self, rows):
        """A row the trial did not measure is not met."""
        present = {figure.row for figure in self.figures}
        return all(row in present and self.worst(row).met for row in rows)


def choose(candidates, measure, rows):
    """The first candidate in ladder order whose figures meet every row in `rows`.

    `measure(candidate)` returns its figures. Every trial is kept for the report.
    """
    trials = []
    for candidate in candidates:
        trial = Trial(candidate, list(measure(candidate)))
        trials.append(trial)
        if trial.meets(rows):
            return trial, trials
    raise SizingError(f"no candidate of {len(trials)} meets {', '.join(rows)}", trials)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def _run(deck, cells, corner):
    return figures(ngspice(compose(deck, cells, corner.process, corner.vdd, corner.temp)))


def _needed(values, name, steps=None):
    if name not in values:
        raise SimulationError(f"the bench printed no {name}")
    if steps is not None and len(values[name]) != steps:
        raise SimulationError(f"the bench printed {len(values[name])} values of {name}, "
                              f"not {steps}")
    return values[name]


def ron(kit, candidate, corner_list, label):
    """Greatest on-resistance over 0 to 3.0 V in both well positions."""
    deck = RON.read_text()
    # The bench holds the series and the shunt cell, so the candidate is both.
    cells = [candidate.spice(kit, "sw_tg"), candidate.spice(kit, "sw_q3")]
    found = []
    runs = _each(lambda corner: _run(deck, cells, corner), corner_list)
    for corner, values in zip(corner_list, runs):
        for position in ("boot", "fixed"):
            worst = max(_needed(values, f"ron_{position}_kohm", 31))
            found.append(Figure(f"{label}_ron_{position}", corner.name, worst, RON_MAX))
    return found


def leakage_points():
    """(REF, IN) of each step of the leakage bench, in the order it prints them."""
    above = [(round(0.1 * step, 6), round(0.1 * step + DELTA, 6)) for step in range(30)]
    below = [(round(0.1 * step, 6), round(0.1 * step - DELTA, 6)) for step in range(1, 31)]
    ends = [(ref, round(ref + sign * DELTA, 6)) for ref in (DELTA, TOP - DELTA)
            for sign in (-1, 1)]
    return above + below + ends


def leakage_deck(vneg=VNEG, vpos=VPOS, text=None):
    """The leakage bench with its gate-off rails at vneg and vpos; a vpos of
    None turns the pfet gates off at VDDA, as before the VPOS pump."""
    if not -(GATE_MAX - TOP) <= vneg <= 0:
        raise ValueError(f"VNEG of {vneg} V lies outside {-(GATE_MAX - TOP):g} to 0 V")
    if vpos is not None and not TOP <= vpos <= GATE_MAX:
        raise ValueError(f"VPOS of {vpos} V lies outside {TOP:g} to {GATE_MAX:g} V")
    text = LEAKAGE.read_text() if text is None else text
    rails = re.compile(r"^\.param vneg=\S+ vpos=\S+$", re.MULTILINE)
    if len(rails.findall(text)) != 1:
        raise ValueError("the leakage bench has no single line .param vneg=... vpos=...")
    level = "{vdd}" if vpos is None else f"{vpos:g}"
    return rails.sub(f".param vneg={vneg:g} vpos={level}", text)


def _at(values, points, keep=lambda point: True):
    """Greatest value of a figure over the points kept, and its point."""
    pairs = [(value, point) for value, point in zip(values, points) if keep(point)]
    return max(pairs, key=lambda pair: pair[0])


def leakage(kit, series, shunt, corner_list, vneg=VNEG, vpos=VPOS):
    """Greatest current into IN with Q1 closed and open, and the channel current
    of each off switch alone, in both well positions.

    The rows carry the (REF, IN) of their worst point, and the rows ending in
    _low and _high hold the worst of REF below and from 1.5 V.
    """
    deck = leakage_deck(vneg, vpos)
    cells = [series.spice(kit, "sw_series"), shunt.spice(kit, "sw_shunt")]
    points = leakage_points()
    found = []
    runs = _each(lambda corner: _run(deck, cells, corner), corner_list)
    for corner, values in zip(corner_list, runs):
        printed = list(zip(_needed(values, "leak_ref_v", len(points)),
                           _needed(values, "leak_in_v", len(points))))
        if any(abs(a - b) > 1e-6 for pair, point in zip(printed, points)
               for a, b in zip(pair, point)):
            raise SimulationError("the leakage bench printed other points than "
                                  "leakage_points() gives")
        for position, row in (("boot", "leakage"), ("fixed", "leakage_fixed")):
            def series_of(name, kind="leak"):
                return _needed(values, f"{kind}_{name}_{position}_pa", len(points))

            into_in = [max(a, b) for a, b in zip(series_of("closed"), series_of("open"))]
            for suffix, keep in (("", lambda point: True),
                                 ("_low", lambda point: point[0] < 1.5),
                                 ("_high", lambda point: point[0] >= 1.5)):
                value, (ref, level) = _at(into_in, points, keep)
                found.append(Figure(row + suffix, f"{corner.name} REF {ref:.2f} IN {level:.2f}",
                                    value, LEAK_MAX))
            for label, switches in (("series", ("q1", "q2")), ("shunt", ("q3",))):
                channel = [max(many) for many in zip(*(series_of(switch, "channel")
                                                       for switch in switches))]
                value, (ref, level) = _at(channel, points)
                found.append(Figure(f"{label}_off_{position}",
                                    f"{corner.name} REF {ref:.2f} IN {level:.2f}",
                                    value, SWITCH_MAX[position]))
    return found


def dominance(kit, candidate, corner_list, rails=RAILS):
    """Q3's turn-off charge in both well positions and at each pair of gate-off
    rails, which must be negative at every point of the grid.

    The charges are keyed by (VDDA, REF, corner, wells, VNEG, VPOS).
    """
    found, charges = [], {}
    cell = candidate.spice(kit, "sw_tg")
    runs = [(corner, wells, vneg, vpos) for corner in corner_list
            for wells in injection.WELLS for vneg, vpos in rails]
    grids = _each(lambda run: injection.charge(cell, "sw_tg", run[0].process, run[0].temp,
                                               supplies=SUPPLIES, vneg=run[2], wells=run[1],
                                               vpos=run[3]),
                  runs)
    for (corner, wells, vneg, vpos), grid in zip(runs, grids):
        charges.update({(vdda, ref, corner.name, wells, vneg, vpos): value
                        for (vdda, ref), value in grid.items()})
        found.append(Figure("q3_charge", f"{corner.name} {wells} VNEG {vneg:g} VPOS {vpos:g}",
                            max(grid.values()) * 1e15, 0.0))
    return found, charges


def unit_residuals(charges, corner_list, unit=CC_UNIT):
    """Q + C VDDD at each point, for one MIM unit on a VDDD swing."""
    vddd = {corner.name: corner.vddd for corner in corner_list}
    missing = {key[2] for key in charges} - set(vddd)
    if missing:
        raise SizingError(f"no VDDD for corner {', '.join(sorted(missing))}")
    return {key: value + unit * vddd[key[2]] for key, value in charges.items()}


# ------------------------------------------------------------------------------
# C_T and eq. (1)
# ------------------------------------------------------------------------------

CORE = """\
.subckt sizing_core IN M RC REF GN1 GP1 GN2 GP2 GN3 GP3 VG4 PW NW VSS
X1 M  IN  GN1 GP1 PW NW VSS sw_series
X2 RC M   GN2 GP2 PW NW VSS sw_series
X3 REF M  GN3 GP3 PW NW VSS sw_shunt
CC M  VG4 {cc}
.ends sizing_core
"""


def core(kit, series, shunt, cc):
    """Q1, Q2 and Q3 with Cc as one netlist, inner diffusions on IN and M."""
    return "\n".join([series.spice(kit, "sw_series"), shunt.spice(kit, "sw_shunt"),
                      CORE.format(cc=f"{cc:.6g}")])


def bias(vdd, level, boot):
    """Q1 closed, Q2 and Q3 open, wells on the signal or fixed."""
    return {
        "IN": level, "M": level, "RC": level, "REF": level,
        "GN1": min(vdd, VNEG + GATE_MAX), "GP1": 0.0,
        "GN2": VNEG, "GP2": VPOS, "GN3": VNEG, "GP3": VPOS, "VG4": 0.0,
        "PW": level if boot else 0.0, "NW": level if boot else vdd, "VSS": 0.0,
    }


def c_t(kit, series, shunt, cc, corner, level=1.5, ca=C_A, gain=GAIN):
    """eq. (2) at M and IN with bootstrapped and with fixed wells."""
    netlist = core(kit, series, shunt, cc)
    result = {}
    for boot in (True, False):
        terms = ct.terms(netlist, "sizing_core", ["M", "IN"], bias(corner.vdd, level, boot),
                         corner.process, corner.vdd, corner.temp)
        gains = {"PW": gain, "NW": gain} if boot else {}
        result["boot" if boot else "fixed"] = c_total(terms, ca, gains)
    return result


def efficiency_db(total, r_source=R_S):
    """eq. (1) at R_S against its tau = 0 value."""
    value = efficiency(tau_of(total, r_source), PERIOD, T_ON, r_source)
    return db(value / efficiency_ideal(PERIOD, T_ON, r_source))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(lines, trials, title):
    lines.append(f"{title}")
    for trial in trials:
        lines.append(f"  {trial.candidate}")
        for row in dict.fromkeys(figure.row for figure in trial.figures):
            lines.append("    " + trial.worst(row).describe())


def _only(found, prefix):
    return [figure for figure in found if figure.row.startswith(prefix)]


def size(kit, corner_list, series_ladder, shunt_ladder, log=print, vneg=VNEG, vpos=VPOS):
    lines = [f"Leakage at VNEG = {vneg:g} V and VPOS = "
             f"{'VDDA' if vpos is None else f'{vpos:g} V'}; turn-off charge at VNEG "
             f"{' and '.join(f'{value:g}' for value in VNEG_WINDOW)} V and VPOS "
             f"{' and '.join(f'{value:g}' for value in VPOS_WINDOW)} V"]
    hot_list = hot(corner_list)
    series_rows = ["series_ron_boot", "series_ron_fixed", "series_off_boot", "series_off_fixed"]
    shunt_rows = ["shunt_ron_boot", "shunt_ron_fixed", "q3_charge", "shunt_off_boot",
                  "shunt_off_fixed", "leakage", "leakage_fixed"]

    def stage(title, ladder, measure, rows):
        try:
            chosen, trials = choose(ladder, measure, rows)
        except SizingError as error:
            trials, chosen = error.trials, None
        report(lines, trials, title)
        log("\n".join(lines))
        if chosen is None:
            raise SizingError(f"{title}: no candidate of {len(trials)} meets {', '.join(rows)}")
        return chosen

    # Each stage stops at the first row a candidate misses, so the slower
    # benches run only for candidates that meet ron.
    def series_figures(item):
        found = ron(kit, item, corner_list, "series")
        if not Trial(item, found).meets(series_rows[:2]):
            return found
        return found + _only(leakage(kit, item, item, hot_list, vneg, vpos), "series_off")

    series = stage("Q1 and Q2", series_ladder, series_figures, series_rows)

    charges = {}

    def shunt_figures(item):
        found = ron(kit, item, corner_list, "shunt")
        if not Trial(item, found).meets(shunt_rows[:2]):
            return found
        extra, charges[item] = dominance(kit, item, corner_list)
        found += extra
        if not Trial(item, found).meets(shunt_rows[:3]):
            return found
        leak = leakage(kit, series.candidate, item, hot_list, vneg, vpos)
        return found + [figure for figure in leak if not figure.row.startswith("series")]

    shunt = stage("Q3, with the chosen Q1 and Q2", shunt_ladder, shunt_figures, shunt_rows)

    # Cc over every corner's grid in both well positions
    merged = charges[shunt.candidate]
    cc, residuals = injection.cc_for(merged)
    worst = max(residuals, key=lambda key: abs(residuals[key]))
    uncompensated = max(merged, key=lambda key: abs(merged[key]))
    lines.append(f"Cc = {cc * 1e15:.3f} fF on VDDA, worst residual "
                 f"{residuals[worst] * 1e15:+.3f} fC at {worst}; without Cc "
                 f"{merged[uncompensated] * 1e15:+.3f} fC at {uncompensated}")
    units = unit_residuals(merged, corner_list)
    worst_unit = max(units, key=lambda key: abs(units[key]))
    lines.append(f"Cc = one 1 x 1 um MIM unit ({CC_UNIT * 1e15:g} fF at tt) on VDDD, worst "
                 f"residual {units[worst_unit] * 1e15:+.3f} fC at {worst_unit}")

    # C_T budget and the efficiency row
    typical = next(corner for corner in corner_list if corner.name == "tt")
    totals = c_t(kit, series.candidate, shunt.candidate, cc, typical)
    for position, total in totals.items():
        value = efficiency_db(total.total)
        lines.append(f"C_T {position:5s} {total.total * 1e12:7.4f} pF (less C_a "
                     f"{total.less_ca * 1e15:7.3f} fF), budget {CT_MAX * 1e12:g} pF, margin "
                     f"{(CT_MAX - total.total) / CT_MAX * 100:5.1f} %; eq. (1) at 1 MOhm "
                     f"{value:+.4f} dB against {EFFICIENCY:g} dB")

    # residual spike at M, worst corner at each point, bootstrapped C_T
    lines.append("Residual spike at M after Cc, mV, the worst corner at each point")
    supplies = sorted({key[0] for key in residuals})
    refs = sorted({key[1] for key in residuals})
    lines.append("    REF (V) " + "".join(f"  VDDA {vdda:3.1f}" for vdda in supplies))
    for ref in refs:
        cells = []
        for vdda in supplies:
            points = [value for key, value in residuals.items() if key[:2] == (vdda, ref)]
            worst_point = max(points, key=abs)
            cells.append(f"{worst_point / totals['boot'].total * 1e3:+10.3f}")
        lines.append(f"    {ref:7.2f} " + "".join(cells))
    return series, shunt, cc, residuals, totals, lines


def write_result(path, series, shunt, cc):
    lines = ["# " + "-" * 78,
             f"# {Path(path).name:22s} Sizing result, written by python3 -m drosh.analysis.sizing",
             "# " + "-" * 78, ""]
    for role, candidate in (("series", series), ("shunt", shunt)):
        lines += [f"[{role}]", f"w            = {candidate.w:g}", f"l            = {candidate.l:g}",
                  f"pfet_l       = {candidate.pfet_l:g}",
                  f"nfet_fingers = {candidate.nfet_fingers}",
                  f"pfet_fingers = {candidate.pfet_fingers}", ""]
    lines += ["[cc]", f"farads = {cc:.4g}", ""]
    Path(path).write_text("\n".join(lines))


def read_result(path):
    """Series and shunt candidates and Cc of a sizing result file."""
    try:
        table = tomllib.loads(Path(path).read_text())
        series, shunt = (Candidate(float(table[role]["w"]), int(table[role]["nfet_fingers"]),
                                   int(table[role]["pfet_fingers"]), float(table[role]["l"]),
                                   float(table[role]["pfet_l"]))
                         for role in ("series", "shunt"))
        return series, shunt, float(table["cc"]["farads"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SizingError(f"cannot read the sizing result {path}: {error}") from None


# Ladders in the order they are tried. The junctions of the nfets on IN and M
# set leakage_fixed, so the nfet is kept narrow and the pfet widened first. A
# pfet at V_GS = 0 at the top of the range sets the off-switch budget, so its
# gate is lengthened next, with more fingers to hold ron.
SERIES_LADDER = [Candidate(1.0, nfet, pfet, pfet_l=length) for nfet, pfet, length in (
    (1, 2, 0.5), (1, 3, 0.5), (1, 4, 0.5), (1, 5, 0.6), (1, 6, 0.6), (1, 7, 0.8), (1, 8, 0.8),
    (2, 4, 0.5), (2, 6, 0.6), (2, 8, 0.8))]
SHUNT_LADDER  = [Candidate(1.0, nfet, pfet, pfet_l=length) for nfet, pfet, length in (
    (2, 1, 0.5), (2, 2, 0.5), (6, 2, 0.5), (4, 3, 0.5), (6, 3, 0.5), (8, 3, 0.5),
    (6, 4, 0.6), (8, 4, 0.6), (10, 4, 0.6), (12, 4, 0.6), (10, 5, 0.8), (12, 5, 0.8),
    (14, 5, 0.8))]


def _vpos(text):
    return None if text == "vdda" else float(text)


def check(kit, corner_list, path, vneg, vpos):
    """Leakage rows of the sizes in a result file, one line each."""
    series, shunt, _ = read_result(path)
    lines = [f"Leakage of {path} at VNEG = {vneg:g} V and VPOS = "
             f"{'VDDA' if vpos is None else f'{vpos:g} V'}",
             f"  series {series}", f"  shunt  {shunt}"]
    trial = Trial(shunt, leakage(kit, series, shunt, hot(corner_list), vneg, vpos))
    for row in dict.fromkeys(figure.row for figure in trial.figures):
        lines.append("    " + trial.worst(row).describe())
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m drosh.analysis.sizing")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--out", help="file for the report")
    parser.add_argument("--result", help="TOML file for the chosen sizes and Cc")
    parser.add_argument("--vneg", type=float, default=VNEG,
                        help=f"nfet gate off level of the leakage bench, {VNEG:g} V by default")
    parser.add_argument("--vpos", type=_vpos, default=VPOS,
                        help=f"pfet gate off level of the leakage bench, {VPOS:g} V by default, "
                             f"or vdda")
    parser.add_argument("--check", metavar="RESULT",
                        help="only the leakage rows of the sizes in a result file")
    args = parser.parse_args(argv)
    try:
        kit = Kit.find("sky130A")
        if args.check:
            lines = check(kit, corners(args.limits), args.check, args.vneg, args.vpos)
        else:
            result = size(kit, corners(args.limits), SERIES_LADDER, SHUNT_LADDER,
                          log=lambda text: print(text, file=sys.stderr), vneg=args.vneg,
                          vpos=args.vpos)
            lines = result[-1]
    except (SizingError, SimulationError, NetlistError, EquationError, ParameterError,
            KitError, ValueError) as error:
        print(f"drosh.analysis.sizing: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.out:
        command = " ".join(["python3 -m drosh.analysis.sizing", *(argv or sys.argv[1:])])
        Path(args.out).write_text(f"# {Path(args.out).name}: written by {command}\n" + text)
    if args.result and not args.check:
        series, shunt, cc = result[:3]
        write_result(args.result, series.candidate, shunt.candidate, cc)
    return 0


if __name__ == "__main__":
    sys.exit(main())
