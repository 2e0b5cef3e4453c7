# ------------------------------------------------------------------------------
# tests/test_netlists.py      Instance lines of every written netlist
# ------------------------------------------------------------------------------

import re

import pytest

from drosh import build

MULTIPLIER = re.compile(r"(?i)\sm\s*=")

PARAMETER_FILES = ["drosh/cells.toml", "tests/cases/draw_survivors.toml", "tests/cases/minimum.toml"]


def multiplied(text):
    """Subcircuit instance lines that carry an m= multiplier."""
    return [line for line in text.splitlines() if line[:1] in "xX" and MULTIPLIER.search(line)]


@pytest.mark.parametrize("line, hit", [
    ("XM0 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 m=2", True),
    ("xm1 d g s b model l=0.5 w=2 M = 4", True),
    ("XM0 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 mult=1", False),
    ("* XM0 a comment with m=2", False),
])
def test_multiplier_finder(line, hit):
    assert bool(multiplied(line)) == hit


@pytest.mark.parametrize("params", PARAMETER_FILES)
def test_no_multiplier_on_a_subcircuit(root, tmp_path, params):
    written = build.build(root / params, tmp_path)
    netlists = [path for path in written if path.suffix == ".spice"]
    assert netlists
    for path in netlists:
        assert multiplied(path.read_text()) == [], path.name
