# ------------------------------------------------------------------------------
# tests/test_sizing_leakage.py      Static leakage bench against stand-in switches
# ------------------------------------------------------------------------------

import pytest

from drosh.bench import SimulationError, compose, figures, ngspice
from drosh.sizing import LEAKAGE

STEPS = 31
REFS  = [0.1 * step for step in range(STEPS)]

# Closed at 1 mS and open at 0.1 nS, with 1 GOhm from the p-well to A and
# from the n-well to B in place of the junctions, so each figure of the bench
# has a hand value in pA.
STAND_IN = """\
.subckt {name} A B GN GP PW NW VSS
BCH A  B I = (v(GN) > 1 ? 1e-3 : 1e-10) * v(A, B)
RPW PW A 1G
RNW NW B 1G
.ends {name}
"""
VDDA = 3.3


@pytest.fixture(scope="module")
def values(tmp_path_factory):
    cells = [STAND_IN.format(name=name) for name in ("sw_series", "sw_shunt")]
    deck = compose(LEAKAGE.read_text(), cells, "tt", 3.3, 125)
    return figures(ngspice(deck, tmp_path_factory.mktemp("leakage")))


def _input(ref):
    return ref + 0.01 if ref < 2.995 else ref - 0.01


def _sign(ref):
    return 1.0 if ref < 2.995 else -1.0


def _fixed_off(ref):
    """One open switch with its B on IN and the n-well at VDDA."""
    return abs(_sign(ref) - 1000 * (VDDA - _input(ref)))


@pytest.mark.parametrize("name, hand", [
    # wells on the signal: only the channels, and Q1's B 10 mV above its wells
    ("leak_closed_boot_pa", lambda ref: 2.0),
    ("leak_open_boot_pa",   lambda ref: 11.0),

    # wells fixed: Q1's p-well resistor on M and three n-well resistors on IN and M
    ("leak_closed_fixed_pa", lambda ref: abs(4000 * _input(ref) - 3000 * VDDA + 2 * _sign(ref))),
    ("leak_open_fixed_pa",  _fixed_off),

    # each open switch alone, less its twin, is its channel
    *[(f"channel_q{switch}_{position}_pa", lambda ref: 1.0)
      for switch in (1, 2, 3) for position in ("boot", "fixed")],
])
def test_figures_against_hand_values(values, name, hand):
    assert len(values[name]) == STEPS
    assert values[name] == pytest.approx([hand(ref) for ref in REFS], rel=2e-3)


def test_missing_shunt_cell_fails(tmp_path):
    deck = compose(LEAKAGE.read_text(), [STAND_IN.format(name="sw_series")], "tt", 3.3, 125)
    with pytest.raises(SimulationError):
        ngspice(deck, tmp_path)
