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

from drosh.kit import Kit, KitError

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(Exception):
    pass


def compose(deck, cells=(), corner="tt", vdd=3.3, temp=27, kit=None):
    """The deck as signoff runs it: title line, models and corner, cells, body."""
    kit = kit or Kit.find("sky130A")
    lines = deck.splitlines()
    header = [f".lib {kit.models} {corner}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines[:1] + header + list(cells) + lines[1:]) + "\n"


def figures(log):
    """Every 'name = number' line of an ngspice log, by name."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def ngspice(deck, folder, timeout=120):
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    path = Path(folder) / "deck.sp"
    path.write_text(deck)
    try:
        run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                             text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice did not finish in {timeout} s") from None
    log = run.stdout + run.stderr
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    if run.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed ({run.returncode}): {' | '.join(errors[:3])}")
    return log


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
        with tempfile.TemporaryDirectory() as folder:
            log = ngspice(deck, folder)
    except (SimulationError, KitError) as error:
        print(f"drosh.bench: {error}", file=sys.stderr)
        return 1
    print(log, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
