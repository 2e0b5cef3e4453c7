# ------------------------------------------------------------------------------
# tests/test_sizing_leakage.py      Static leakage bench against stand-in switches
# ------------------------------------------------------------------------------

import pytest

from drosh.analysis.sizing import LEAKAGE, leakage_deck, leakage_points
from drosh.bench import SimulationError, compose, figures, ngspice

DELTA = 0.01
TOP   = 3.0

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


def _run(folder, names=("sw_series", "sw_shunt"), deck=None):
    cells = [STAND_IN.format(name=name) for name in names]
    text = compose(deck or LEAKAGE.read_text(), cells, "tt", VDDA, 125)
    return figures(ngspice(text, folder))


@pytest.fixture(scope="module")
def values(tmp_path_factory):
    return _run(tmp_path_factory.mktemp("leakage"))


@pytest.fixture(scope="module")
def points(values):
    return list(zip(values["leak_ref_v"], values["leak_in_v"]))


# ------------------------------------------------------------------------------
# Points of the sweep
# ------------------------------------------------------------------------------

def _has(points, ref, level):
    return any(abs(r - ref) < 1e-9 and abs(i - level) < 1e-9 for r, i in points)


def test_in_both_sides_of_every_step(points):
    for step in range(31):
        ref = 0.1 * step
        for level in (ref + DELTA, ref - DELTA):
            if -1e-9 <= level <= TOP + 1e-9:
                assert _has(points, ref, level), (ref, level)


def test_end_points_of_the_range(points):
    # IN above REF at the top, where the channel currents add to the junctions'
    assert _has(points, 2.99, 3.0)
    assert _has(points, 0.01, 0.0)


def test_every_point_inside_the_range(points):
    assert all(-1e-9 <= level <= TOP + 1e-9 for _, level in points)
    assert all(abs(abs(level - ref) - DELTA) < 1e-9 for ref, level in points)


def test_points_function_matches_the_bench(points):
    expected = leakage_points()
    assert len(expected) == len(points)
    for (ref, level), (bench_ref, bench_level) in zip(expected, points):
        assert (ref, level) == pytest.approx((bench_ref, bench_level), abs=1e-9)


# ------------------------------------------------------------------------------
# Figures against hand values
# ------------------------------------------------------------------------------

def _fixed_off(ref, level):
    """One open switch with its B on IN and the n-well at VDDA."""
    return abs((level - ref) / DELTA - 1000 * (VDDA - level))


@pytest.mark.parametrize("name, hand", [
    # wells on the signal: only the channels, and Q1's B 10 mV from its wells
    ("leak_closed_boot_pa", lambda ref, level: 2.0),
    ("leak_open_boot_pa",   lambda ref, level: 11.0),

    # wells fixed: Q1's p-well resistor on M and three n-well resistors on IN and M
    ("leak_closed_fixed_pa",
     lambda ref, level: abs(4000 * level - 3000 * VDDA + 2 * (level - ref) / DELTA)),
    ("leak_open_fixed_pa",  _fixed_off),

    # each open switch alone, less its twin, is its channel
    *[(f"channel_q{switch}_{position}_pa", lambda ref, level: 1.0)
      for switch in (1, 2, 3) for position in ("boot", "fixed")],
])
def test_figures_against_hand_values(values, points, name, hand):
    assert len(values[name]) == len(points) == 64
    assert values[name] == pytest.approx([hand(*point) for point in points], rel=2e-3, abs=0)


# ------------------------------------------------------------------------------
# Rails and bad inputs
# ------------------------------------------------------------------------------

def test_rails_are_set(tmp_path):
    deck = leakage_deck(vneg=-0.6, vpos=5.5)
    assert ".param vneg=-0.6 vpos=5.5" in deck
    assert "vneg=-0.4" not in deck


@pytest.mark.parametrize("vneg, vpos", [(0.01, 3.3), (-0.4, 2.99), (-0.4, 5.51), (-2.51, 3.3)])
def test_rails_outside_their_limits_fail(vneg, vpos):
    with pytest.raises(ValueError):
        leakage_deck(vneg=vneg, vpos=vpos)


def test_deck_without_its_rail_line_fails():
    with pytest.raises(ValueError):
        leakage_deck(text=LEAKAGE.read_text().replace(".param vneg=-0.4 vpos=3.3", ""))


def test_missing_shunt_cell_fails(tmp_path):
    with pytest.raises(SimulationError):
        _run(tmp_path, names=("sw_series",))
