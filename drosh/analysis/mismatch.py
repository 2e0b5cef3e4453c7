# ------------------------------------------------------------------------------
# drosh/analysis/mismatch.py      Device mismatch between Q1 and Q2 of the pair
# ------------------------------------------------------------------------------

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from drosh.bench import SimulationError, compose, figures, ngspice
from drosh.analysis.ct import MOSFET, Nets
from drosh.kit import Kit, KitError
from drosh.netlist import NetlistError, flatten

ROOT  = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "mismatch.sp"

PORTS     = ["IN", "M", "RC", "G1N", "G1P", "G2N", "G2P", "PW", "NW", "VSS"]
SWITCHES  = {"q1": "IN", "q2": "RC"}
COMMON    = "M"
POSITIONS = ("fixed", "signal")

# Conditions of benches/mismatch.sp, which tests/test_mismatch.py holds to the deck
LEVELS = (0.1, 1.5, 2.9)
LEVEL  = 1.5
VNEG   = -0.3
FREQ   = 10e3
VDD    = 3.3
TEMP   = 27

# Kit sections. tt_mm is tt with MC_MM_SWITCH = 1 and MC_PR_SWITCH = 0, so the
# global process stays at tt and only each instance's threshold moves.
NOMINAL  = "tt"
MISMATCH = "tt_mm"
GLOBALS  = Path("continuous") / "models_global.spice"

WORKERS     = 3
MIN_SAMPLES = 2

# ngspice takes seeds from 1 to 2^31 - 1 and replaces any other with one from
# the clock after a warning only, so the range is checked before any run.
SEED_MIN = 1
SEED_MAX = 2**31 - 1
SEED     = re.compile(r"^\.option seed=\d+$", re.MULTILINE)
DUT      = re.compile(r"^(XDUT\s.*\s)\S+$", re.MULTILINE)


class MismatchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sample:
    """One draw of the pair: ron in kOhm at LEVELS and C in fF, per well position."""
    seed: int
    ron: dict
    cap: dict

    def differences(self):
        """Q1 less Q2 in Ohm at each level, and C at IN less C at RC in aF."""
        found = {}
        for position in POSITIONS:
            for k, level in enumerate(LEVELS):
                found[ron_name(position, level)] = \
                    (self.ron["q1", position][k] - self.ron["q2", position][k]) * 1e3
            found[cap_name(position)] = (self.cap["q1", position] - self.cap["q2", position]) * 1e3
        return found


def ron_name(position, level):
    return f"ron {position} {level:g} V"


def cap_name(position):
    return f"C {position}"


def _needed(values, name, count):
    found = values.get(name, [])
    if len(found) != count:
        raise MismatchError(f"the bench printed {len(found)} values of {name}, not {count}")
    if not all(math.isfinite(value) for value in found):
        raise MismatchError(f"the bench printed a value of {name} that is not finite")
    return found


def read_sample(log, seed):
    """ron and C of one run from its ngspice log."""
    values = figures(log)
    ron, cap = {}, {}
    for switch, terminal in SWITCHES.items():
        for position in POSITIONS:
            ron[switch, position] = tuple(_needed(values, f"ron_{switch}_{position}_kohm",
                                                  len(LEVELS)))
            cap[switch, position] = _needed(values, f"c_{terminal.lower()}_{position}_ff", 1)[0]
            if min(ron[switch, position]) <= 0 or cap[switch, position] <= 0:
                raise MismatchError(f"{switch} with wells {position} reads a ron or C that "
                                    "is not above zero")
    return Sample(seed, ron, cap)


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Spread:
    mean: float
    sigma: float
    largest: float

    @property
    def three_sigma(self):
        return 3 * self.sigma


def spread(values):
    """Mean, sample standard deviation and the value of largest magnitude."""
    values = [float(value) for value in values]
    if len(values) < MIN_SAMPLES:
        raise MismatchError(f"{len(values)} values give no sigma; at least {MIN_SAMPLES} needed")
    if not all(math.isfinite(value) for value in values):
        raise MismatchError("a value is not finite")
    array = np.array(values)
    return Spread(float(array.mean()), float(array.std(ddof=1)), max(values, key=abs))


def spreads(samples, asked):
    """Spread of every difference over the samples, which must number `asked`."""
    if len(samples) != asked:
        raise MismatchError(f"{len(samples)} samples came back of the {asked} asked")
    table = [sample.differences() for sample in samples]
    return {name: spread([row[name] for row in table]) for name in table[0]}


# ------------------------------------------------------------------------------
# Estimates of sigma
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Finger:
    """Operating point of one device with the gates on; vgs and vth as ngspice
    gives them for either type, positive in inversion."""
    model: str
    w: float
    l: float
    gds: float
    vgs: float
    vth: float


def coefficients(kit, models):
    """The kit's threshold matching constant of each model, V um per device."""
    path = kit.models.parent / GLOBALS
    try:
        text = path.read_text()
    except OSError as error:
        raise MismatchError(f"cannot read the kit's matching constants: {error}") from None
    found = {}
    for model in models:
        match = re.search(rf"^\+\s*sw_mm_vth0_{re.escape(model)}\s*=\s*([-+0-9.eE]+)", text,
                          re.MULTILINE | re.IGNORECASE)
        if not match:
            raise MismatchError(f"{path} holds no threshold matching constant of {model}")
        found[model] = float(match.group(1))
    return found


def _sigma_vt(finger, constants):
    return constants[finger.model] / math.sqrt(finger.w * finger.l)


def pelgrom(fingers, constants):
    """Sigma of one switch's ron in Ohm from sigma(Vt) = A / sqrt(W L) of each
    device and dG / G = dVt / (Vgs - Vt).

    The relation holds in strong inversion, so a device at or below threshold
    is left out of the sum; its conductance still counts in G.
    """
    total = sum(finger.gds for finger in fingers)
    conducting = [finger for finger in fingers if finger.vgs > finger.vth]
    if total <= 0 or not conducting:
        raise MismatchError("no device of the switch is above threshold")
    variance = sum((finger.gds * _sigma_vt(finger, constants) / (finger.vgs - finger.vth)) ** 2
                   for finger in conducting)
    return math.sqrt(variance) / total**2


def switch_devices(text, cell):
    """Path and model of each device of Q1 and of Q2; dummies, with both sides
    on one net, belong to neither."""
    ports, leaves = flatten(text, cell)
    if ports != PORTS:
        raise NetlistError(f"{cell} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    nets = Nets(ports, leaves)
    found = {switch: [] for switch in SWITCHES}
    for leaf in leaves:
        if leaf.kind != "x" or not MOSFET.match(leaf.model):
            continue
        sides = {nets.root(leaf.nets[0]), nets.root(leaf.nets[2])}
        for switch, terminal in SWITCHES.items():
            if sides == {terminal, COMMON}:
                path = "m.xdut." + ".".join(leaf.path) + ".m" + leaf.model.lower()
                found[switch].append((path, leaf.model.lower()))
    for switch, terminal in SWITCHES.items():
        if not found[switch]:
            raise NetlistError(f"no device of {cell} lies between {terminal} and {COMMON}")
    return found


QUANTITIES = ("gds", "vgs", "vth", "w", "l")

# Every device is read at each well position and level with the gates on, in
# the order POSITIONS then LEVELS.
READINGS = """\
alter VGATE dc = 1
foreach wells 0 1
  alter VWELLS dc = $wells
  foreach level {levels}
    alter VCM dc = $level
    op
{probes}
  end
end
"""

# Second estimate: the bench's sweep repeated with one device's threshold
# raised by its own sigma through the same delvto that the kit's mismatch
# term sets, for each device in turn.
SHIFTS = """\
foreach wells 0 1
  alter VWELLS dc = $wells
{sweep}
{shifts}
end
"""

SWEEP = """\
  dc VCM {start:g} {stop:g} {step:g}
  let q1 = 1m / abs(i(VIN)) / 1k
  let q2 = 1m / abs(i(VRC)) / 1k
  let k = 0
  while k < length(q1)
    let one = q1[k]
    let two = q2[k]
    echo "{name}_q1_kohm = $&one"
    echo "{name}_q2_kohm = $&two"
    let k = k + 1
  end
"""

SHIFT = """\
  let shifted = @{path}[delvto] + {constant:.6g} / sqrt(@{path}[w] * @{path}[l] * 1e12)
  alter @{path}[delvto] = $&shifted
{sweep}
  let shifted = @{path}[delvto] - {constant:.6g} / sqrt(@{path}[w] * @{path}[l] * 1e12)
  alter @{path}[delvto] = $&shifted
"""


def _probe(switch, k, quantity):
    return f"{switch}_{k}_{quantity}"


def _sweep(name):
    step = LEVELS[1] - LEVELS[0]
    return SWEEP.format(start=LEVELS[0], stop=LEVELS[-1], step=step, name=name)


def _devices(devices):
    return [(switch, k, path, model) for switch, items in devices.items()
            for k, (path, model) in enumerate(items)]


def with_readings(deck, devices, constants):
    """The bench deck with the device readings and threshold shifts after its own."""
    if deck.count(".endc") != 1:
        raise MismatchError("the bench deck needs one .endc")
    probes = []
    for switch, k, path, _ in _devices(devices):
        for quantity in QUANTITIES:
            name = _probe(switch, k, quantity)
            probes += [f"    let {name} = @{path}[{quantity}]", f'    echo "{name} = $&{name}"']
    readings = READINGS.format(levels=" ".join(f"{level:g}" for level in LEVELS),
                               probes="\n".join(probes))
    shifts = SHIFTS.format(sweep=_sweep("base"), shifts="".join(
        SHIFT.format(path=path, constant=constants[model], sweep=_sweep(f"shift_{switch}_{k}"))
        for switch, k, path, model in _devices(devices)))
    return deck.replace(".endc", readings + shifts + ".endc")


def read_fingers(log, devices):
    """Fingers of each switch at each (position, level), from the nominal log."""
    values = figures(log)
    points = [(position, level) for position in POSITIONS for level in LEVELS]
    found = {}
    for switch, items in devices.items():
        readings = [{quantity: _needed(values, _probe(switch, k, quantity), len(points))
                     for quantity in QUANTITIES} for k in range(len(items))]
        for index, point in enumerate(points):
            # ngspice gives w and l in metres under the kit's scale of 1 um
            found[switch, point] = [
                Finger(model, reading["w"][index] * 1e6, reading["l"][index] * 1e6,
                       reading["gds"][index], reading["vgs"][index], reading["vth"][index])
                for (_, model), reading in zip(items, readings)]
    return found


def read_shifts(log, devices):
    """Sigma of Q1 less Q2 in Ohm at each (position, level) from the threshold
    shifts, the devices independent."""
    values = figures(log)
    count = len(POSITIONS) * len(LEVELS)

    def difference(name):
        one, two = (_needed(values, f"{name}_{switch}_kohm", count) for switch in SWITCHES)
        return np.array(one) - np.array(two)

    base = difference("base")
    steps = [difference(f"shift_{switch}_{k}") - base for switch, k, _, _ in _devices(devices)]
    sigma = np.sqrt(np.sum(np.square(steps), axis=0)) * 1e3
    points = [(position, level) for position in POSITIONS for level in LEVELS]
    return {ron_name(*point): float(value) for point, value in zip(points, sigma)}


def estimates(log, devices, constants):
    """Sigma of Q1 less Q2 in Ohm at each (position, level), by Pelgrom's
    relation and by the threshold shifts."""
    fingers = read_fingers(log, devices)
    found = {"pelgrom": {}, "shifts": read_shifts(log, devices)}
    for position in POSITIONS:
        for level in LEVELS:
            found["pelgrom"][ron_name(position, level)] = math.hypot(
                *(pelgrom(fingers[switch, (position, level)], constants) for switch in SWITCHES))
    return found


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def seeded(deck, seed):
    if len(SEED.findall(deck)) != 1:
        raise MismatchError("the bench deck needs one '.option seed=' line")
    return SEED.sub(f".option seed={seed}", deck)


def draws(samples, seed):
    """ngspice seeds of the samples, seed to seed + samples - 1."""
    if samples < MIN_SAMPLES:
        raise MismatchError(f"{samples} samples give no sigma; at least {MIN_SAMPLES} needed")
    if seed < SEED_MIN or seed + samples - 1 > SEED_MAX:
        raise MismatchError(f"seeds {seed} to {seed + samples - 1} leave ngspice's range of "
                            f"{SEED_MIN} to {SEED_MAX}")
    return list(range(seed, seed + samples))


@dataclass
class Result:
    nominal: Sample
    samples: list
    estimate: dict
    constants: dict


def run(text, cell="sw_pair", samples=30, seed=1, kit=None):
    """The nominal pair and `samples` draws of its mismatch, sample k with the
    ngspice seed `seed` + k - 1."""
    seeds = draws(samples, seed)
    kit = kit or Kit.find("sky130A")
    devices = switch_devices(text, cell)
    constants = coefficients(kit, {model for items in devices.values() for _, model in items})
    bench, count = DUT.subn(rf"\g<1>{cell}", BENCH.read_text())
    if count != 1:
        raise MismatchError(f"{BENCH.name} needs one XDUT line")

    def one(draw):
        deck = compose(seeded(bench, draw), [text], MISMATCH, VDD, TEMP, kit)
        return read_sample(ngspice(deck), draw)

    log = ngspice(compose(with_readings(seeded(bench, seed), devices, constants), [text],
                          NOMINAL, VDD, TEMP, kit))
    nominal = read_sample(log, None)
    estimate = estimates(log, devices, constants)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = list(pool.map(one, seeds))
    return Result(nominal, found, estimate, constants)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def commit():
    """Short hash of the worktree's HEAD, marked when files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "unknown, not a git worktree"
    return head + (" with uncommitted changes" if dirty.strip() else "")


def _rows(result):
    return [("nominal", "-", result.nominal)] + \
        [(str(k), str(sample.seed), sample) for k, sample in enumerate(result.samples, 1)]


def _ron_table(result, position):
    head = "sample      seed" + "".join(f"  Q1 {level:3.1f} V  Q2 {level:3.1f} V   Q1-Q2"
                                        for level in LEVELS)
    lines = [head, "-" * len(head)]
    for label, seed, sample in _rows(result):
        cells = []
        for k in range(len(LEVELS)):
            one, two = sample.ron["q1", position][k], sample.ron["q2", position][k]
            cells.append(f"  {one:8.4f}  {two:8.4f}  {(one - two) * 1e3:+6.1f}")
        lines.append(f"{label:8s} {seed:>9s}" + "".join(cells))
    return lines


def _cap_table(result):
    head = "sample      seed" + "".join(f"  {position:>6s}: IN      RC   IN-RC"
                                        for position in POSITIONS)
    lines = [head, "-" * len(head)]
    for label, seed, sample in _rows(result):
        cells = []
        for position in POSITIONS:
            one, two = sample.cap["q1", position], sample.cap["q2", position]
            cells.append(f"  {one:12.4f} {two:7.4f} {(one - two) * 1e3:+7.2f}")
        lines.append(f"{label:8s} {seed:>9s}" + "".join(cells))
    return lines


def report(result, asked, command, source, cell, name="mismatch.txt"):
    """The text of doc/mismatch.txt."""
    found = spreads(result.samples, asked)
    nominal = result.nominal.differences()
    first, last = result.samples[0].seed, result.samples[-1].seed
    constants = ", ".join(f"{model} {value * 1e3:g} mV um"
                          for model, value in sorted(result.constants.items()))
    levels = ", ".join(f"{level:g}" for level in LEVELS)
    lines = [
        f"# {name}: written by {command} at {commit()}",
        "Mismatch of the switch pair, Q1 (IN to M) against Q2 (M to RC)",
        "",
        "1 Conditions",
        "",
        f"netlist        {source}, cell {cell}",
        f"samples        {asked}, kit section {MISMATCH} (MC_MM_SWITCH = 1, MC_PR_SWITCH = 0), "
        f"ngspice seeds {first} to {last}, one run each",
        f"nominal        kit section {NOMINAL}, no mismatch",
        f"temperature    {TEMP} C",
        f"VDDA           {VDD:g} V",
        "gates on       nfet at VDDA, pfet at 0 V",
        f"gates off      nfet at {VNEG:g} V, pfet at VDDA",
        f"ron            1 mV from IN and from RC to M, at {levels} V",
        f"C              ac at {FREQ / 1e3:g} kHz, both switches off, IN, M and RC at "
        f"{LEVEL:g} V, M held",
        "wells fixed    PW at VSS, NW at VDDA",
        "wells signal   PW and NW on the common mode, without the ac",
        f"Pelgrom        sigma(Vt) = A_vt / sqrt(W L) per device, {constants}, and "
        "dG / G = dVt / (Vgs - Vt) at the nominal operating point",
        "shifts         nominal sweep repeated with each switch device's delvto raised by "
        "its sigma(Vt) in turn",
        "",
        "2 ron with PW at VSS and NW at VDDA, kOhm; Q1-Q2 in Ohm",
        "",
        *_ron_table(result, "fixed"),
        "",
        "3 ron with PW and NW on the signal, kOhm; Q1-Q2 in Ohm",
        "",
        *_ron_table(result, "signal"),
        "",
        "4 C at IN (Q1) and at RC (Q2), both switches off, fF; IN-RC in aF",
        "",
        *_cap_table(result),
        "",
        f"5 Spread of the differences over the {asked} samples, ron in Ohm and C in aF, "
        "with the two estimates of sigma",
        "",
    ]
    head = (f"{'difference':22s} {'nominal':>9s} {'mean':>9s} {'sigma':>9s} {'3 sigma':>9s} "
            f"{'largest':>9s} {'Pelgrom':>9s} {'shifts':>9s}")
    lines += [head, "-" * len(head)]
    for figure, item in found.items():
        estimate = [result.estimate[form].get(figure) for form in ("pelgrom", "shifts")]
        lines.append(f"{figure:22s} {nominal[figure]:+9.2f} {item.mean:+9.2f} "
                     f"{item.sigma:9.2f} {item.three_sigma:9.2f} {item.largest:+9.2f}"
                     + "".join(f" {value:9.2f}" if value is not None else f" {'-':>9s}"
                               for value in estimate))
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m drosh.analysis.mismatch")
    parser.add_argument("netlist", nargs="+", help="SPICE files, the pair's subcircuit among them")
    parser.add_argument("--cell", default="sw_pair")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", help="file for the report")
    args = parser.parse_args(argv)
    try:
        paths = [Path(path) for path in args.netlist]
        for path in paths:
            if not path.is_file():
                raise NetlistError(f"{path} not found")
        text = "\n".join(path.read_text() for path in paths)
        result = run(text, args.cell, args.samples, args.seed)
        command = "python3 -m drosh.analysis.mismatch " + " ".join(argv)
        output = report(result, args.samples, command, " ".join(args.netlist), args.cell,
                        Path(args.out).name if args.out else "mismatch")
    except (MismatchError, NetlistError, SimulationError, KitError) as error:
        print(f"drosh.analysis.mismatch: {error}", file=sys.stderr)
        return 1
    print(output, end="")
    if args.out:
        Path(args.out).write_text(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
