# ------------------------------------------------------------------------------
# drosh/bench.py      Runs a bench deck with the kit's models
# ------------------------------------------------------------------------------

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from spicelib.sim.simulator import SpiceSimulatorError
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from drosh.kit import Kit, KitError

FIGURE  = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
NUMBER  = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
SIZE    = re.compile(r"\d+(\.\d*)?\s+(bytes|kB|MB|GB)\.?")
ECHO    = re.compile(r'^\s*echo\s+"?\s*(\w+)\s*=', re.MULTILINE | re.IGNORECASE)
ERROR   = re.compile(r"\berror\b|failed to load", re.IGNORECASE)
THREADS = ["-D", "num_threads=1"]
ROOT    = Path(__file__).resolve().parents[1]
PROJECT = re.compile(r"\$ROOT\b|\$\{ROOT\}")


class SimulationError(Exception):
    pass


# ------------------------------------------------------------------------------
# Simulator
# ------------------------------------------------------------------------------

# spicelib keeps the executable and the mode on the class, so the bench sets its
# own on a subclass and leaves NGspiceSimulator as other callers have it.
class BenchSimulator(NGspiceSimulator):
    pass


# spicelib's default compatibility mode turns the kit's .lib file section lines
# into includes that fail, so the mode is cleared before any run.
BenchSimulator.set_compatibility_mode("")


# ------------------------------------------------------------------------------
# Deck and log
# ------------------------------------------------------------------------------

def compose(deck, cells=(), corner="tt", vdd=3.3, temp=27, kit=None):
    """The deck as signoff runs it: title line, models and corner, cells, body."""
    kit = kit or Kit.find("sky130A")

    # $ROOT stands for the project's folder, as under signoff
    lines = PROJECT.sub(lambda match: str(ROOT), deck).splitlines()
    header = [f".lib {kit.models} {corner}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines[:1] + header + list(cells) + lines[1:]) + "\n"


def figures(log):
    """Every 'name = number' line of an ngspice log, by name; any other value fails."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()

        # ngspice ends a batch log with its memory use, and one line of it reads
        # "Stack = 0 bytes.", so a size is skipped rather than read as a figure.
        if SIZE.fullmatch(value):
            continue

        if not NUMBER.fullmatch(value):
            raise SimulationError(f"unreadable figure line in the ngspice log: {line.strip()!r}")
        found.setdefault(name, []).append(float(value))
    return found


def ngspice(deck, folder=None, timeout=120):
    """Runs a composed deck in folder, or in a scratch folder, and returns the log."""
    if folder is None:
        with tempfile.TemporaryDirectory() as scratch:
            return ngspice(deck, scratch, timeout)
    folder = Path(folder).resolve()
    path = folder / "deck.sp"
    console, log = path.with_suffix(".exe.log"), path.with_suffix(".log")

    # spicelib picks /usr/local/bin/ngspice ahead of PATH when it is imported,
    # so the runner points it at the ngspice that PATH names before each run.
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulationError("ngspice is not on PATH")
    BenchSimulator.create_from(executable)

    # A log left by an earlier run in the same folder is removed first, so that
    # a run which writes none cannot hand on its figures.
    path.write_text(deck)
    log.unlink(missing_ok=True)
    try:
        code = BenchSimulator.run(path, THREADS, timeout=timeout, cwd=folder, exe_log=True)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice did not finish in {timeout} s") from None
    except (SpiceSimulatorError, OSError) as error:
        raise SimulationError(f"ngspice did not start: {error}") from None
    output = {part: part.read_text(errors="replace") for part in (console, log) if part.is_file()}

    # ngspice exits with 0 after many errors in a .control block, so its
    # error lines are read as well, in the console ahead of the log. d_cosim
    # runs on without its library, with a message that holds no "error".
    errors = [line.strip() for text in output.values() for line in text.splitlines()
              if ERROR.search(line)]
    if code != 0 or errors:
        raise SimulationError(f"ngspice failed ({code}): {' | '.join(errors[:3])}")
    if log not in output:
        raise SimulationError("ngspice wrote no log")

    # Figures the deck echoes
    names = set(ECHO.findall(deck))
    echoed = [line for line in output[log].splitlines()
              if (match := FIGURE.match(line)) and match.group(1) in names]
    if names and not figures("\n".join(echoed)):
        raise SimulationError(f"the deck echoes {', '.join(sorted(names))} but the log holds none")
    return output[log]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m drosh.bench")
    parser.add_argument("deck", help="bench deck with a title line and no models")
    parser.add_argument("--cell", action="append", default=[], help="SPICE file of a cell")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args(argv)
    try:
        paths = [Path(args.deck)] + [Path(cell) for cell in args.cell]
        for path in paths:
            if not path.is_file():
                raise SimulationError(f"{path} not found")
        cells = [path.read_text() for path in paths[1:]]
        deck = compose(paths[0].read_text(), cells, args.corner, args.vdd, args.temp)
        log = ngspice(deck)
    except (SimulationError, KitError) as error:
        print(f"drosh.bench: {error}", file=sys.stderr)
        return 1
    print(log, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
