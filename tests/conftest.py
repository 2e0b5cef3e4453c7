# ------------------------------------------------------------------------------
# tests/conftest.py      Shared paths and the ngspice runner
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(Exception):
    pass


def figures(text):
    """Every 'name = number' line of an ngspice log, by name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    path = Path(folder) / "deck.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                         text=True, timeout=120)
    log = run.stdout + run.stderr
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    if run.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed ({run.returncode}): {' | '.join(errors[:3])}")
    return log


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return CASES
