# ------------------------------------------------------------------------------
# tests/test_injection.py      Turn-off charge of Q3 and the Cc that cancels it
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from drosh.analysis import injection
from drosh.bench import SimulationError, compose, figures, ngspice
from drosh.analysis.injection import cc_for, charge, read_charges
from drosh.netlist import NetlistError

FC = 1e-15

# Stand-in switch of tests/cases/injection_caps.spice
C_GN, C_GP, C_A = 20e-15, 10e-15, 1e-12


def _cell(cases, name):
    return (cases / f"injection_{name}.spice").read_text()


def _caps_charge(vdda, vneg=-0.3, vpos=None):
    swing = injection.nfet_on(vdda, vneg) - vneg
    rise = vdda if vpos is None else vpos
    return C_A * (C_GP * rise - C_GN * swing) / (C_A + C_GN + C_GP)


@pytest.fixture(scope="module")
def abrupt(cases):
    return charge(_cell(cases, "nfet_wide"), refs=(0.0,), supplies=(3.3,), edge=0.1e-9)[(3.3, 0.0)]


# ------------------------------------------------------------------------------
# Read-back through gate capacitors alone
# ------------------------------------------------------------------------------

def test_capacitors_read_back(cases, tmp_path):
    charges = charge(_cell(cases, "caps"), refs=(0.0, 3.0), folder=tmp_path)
    assert set(charges) == {(vdda, ref) for vdda in (3.0, 5.5) for ref in (0.0, 3.0)}
    for (vdda, _), value in charges.items():
        assert value == pytest.approx(_caps_charge(vdda), rel=1e-3, abs=0)
    assert (tmp_path / "deck.sp").read_text().startswith("* q3_charge.sp")


@pytest.mark.parametrize("vneg, vpos", [(-0.4, 3.3), (-0.6, 5.5)])
def test_capacitors_read_back_with_rails(cases, tmp_path, vneg, vpos):
    # The pfet gate rises to VPOS whatever VDDA is, above it at 3.0 V
    charges = charge(_cell(cases, "caps"), refs=(0.0,), vneg=vneg, vpos=vpos, folder=tmp_path)
    for (vdda, _), value in charges.items():
        assert value == pytest.approx(_caps_charge(vdda, vneg, vpos), rel=1e-3, abs=0)
        if abs(vdda - vpos) > 0.1:
            assert value != pytest.approx(_caps_charge(vdda, vneg), rel=1e-2, abs=0)


def test_bench_deck_reads_back(root, cases, tmp_path):
    deck = compose((root / "benches" / "q3_charge.sp").read_text(), [_cell(cases, "caps")],
                   vdd=5.5)
    values = figures(ngspice(deck, tmp_path))
    assert values["q3_charge_fc"][0] * FC == pytest.approx(_caps_charge(5.5), rel=1e-3, abs=0)
    assert values["q3_step_mv"][0] * 1e-3 * C_A == pytest.approx(_caps_charge(5.5), rel=1e-3, abs=0)


def test_command_prints_grid_and_cc(cases, tmp_path, capsys):
    path = tmp_path / "caps.spice"
    path.write_text(_cell(cases, "caps"))
    assert injection.main([str(path), "--cell", "sw_tg", "--corner", "tt", "--temp", "27"]) == 0
    values = figures(capsys.readouterr().out)
    assert len([name for name in values if name.startswith("q3_charge_fc_")]) == 14
    assert values["q3_charge_fc_5p5_1p5"][0] * FC == pytest.approx(_caps_charge(5.5), rel=1e-3, abs=0)

    # Balanced between the two supplies
    low, high = _caps_charge(3.0), _caps_charge(5.5)
    assert values["q3_cc_ff"][0] * FC == pytest.approx(-(low + high) / 8.5, rel=1e-3, abs=0)


# ------------------------------------------------------------------------------
# Model cells against the hand estimate
# ------------------------------------------------------------------------------

def test_nfet_against_hand_estimate(abrupt):
    # Half the channel charge plus the overlap over the full gate swing; the
    # even split holds only for an edge much faster than the channel's own
    # time constant, hence the 0.1 ns edge.
    cox, vt, overlap, w, l = 3e-15, 0.8, 0.3e-15, 4.0, 0.5
    on, vneg = injection.nfet_on(3.3, -0.3), -0.3
    estimate = -(cox * w * l * (on - vt) / 2 + overlap * w * (on - vneg))
    assert abrupt < 0
    assert 0.5 < abrupt / estimate < 2.0


def test_slow_edge_returns_charge_to_ref(cases, abrupt):
    slow = charge(_cell(cases, "nfet_wide"), refs=(0.0,), supplies=(3.3,))[(3.3, 0.0)]
    assert abrupt < slow < 0
    assert slow > 0.6 * abrupt


def test_fixed_wells_raise_the_nfet_threshold(cases):
    # At REF = 2.0 V a p-well on VSS lifts the nfet's threshold, so it holds
    # less channel charge than with its well on REF.
    cell = _cell(cases, "nfet_wide")
    boot = charge(cell, refs=(2.0,), supplies=(3.3,))[(3.3, 2.0)]
    fixed = charge(cell, refs=(2.0,), supplies=(3.3,), wells="fixed")[(3.3, 2.0)]
    assert boot < fixed < 0


def test_wide_pfet_gives_positive_charge(cases):
    charges = charge(_cell(cases, "pfet_wide"))
    for vdda in (3.0, 5.5):
        for ref in (1.0, 1.5, 2.0):
            assert 0.5 * FC < charges[(vdda, ref)] < 50 * FC
    with pytest.raises(ValueError, match="every charge is positive"):
        cc_for(charges)


# ------------------------------------------------------------------------------
# Cc
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("charges, cc, worst", [
    ({(3.0, 0.0): -6 * FC, (3.0, 1.0): -2 * FC}, 4 / 3 * FC, 2 * FC),
    ({(3.0, 0.0): -2 * FC, (3.0, 1.0): -6 * FC}, 4 / 3 * FC, 2 * FC),
    ({(3.0, 0.0): -6 * FC, (5.5, 0.0): -2 * FC}, 8 / 8.5 * FC, 27 / 8.5 * FC),
    ({(3.0, 0.0): -2 * FC, (5.5, 0.0): -6 * FC}, 8 / 8.5 * FC, 7 / 8.5 * FC),
    ({(5.5, 0.0): -6 * FC, (3.0, 0.0): -2 * FC}, 8 / 8.5 * FC, 7 / 8.5 * FC),
])
def test_cc_balances_worst_points(charges, cc, worst):
    found, residuals = cc_for(charges)
    assert found == pytest.approx(cc, rel=1e-9, abs=0)
    assert max(map(abs, residuals.values())) == pytest.approx(worst, rel=1e-9, abs=0)
    for (vdda, ref), value in charges.items():
        assert residuals[(vdda, ref)] == pytest.approx(value + found * vdda, rel=1e-12, abs=0)


def test_cc_against_a_scan():
    charges = {(3.0, 0.0): -2.5 * FC, (3.0, 2.5): 0.9 * FC, (3.0, 3.0): 1.2 * FC,
               (5.5, 0.0): -2.8 * FC, (5.5, 2.0): -3.4 * FC, (5.5, 3.0): -0.7 * FC}
    found, residuals = cc_for(charges)
    scan = min(max(abs(q + cc * vdda) for (vdda, _), q in charges.items())
               for cc in np.linspace(0, 2 * FC, 20001))
    assert max(map(abs, residuals.values())) <= scan * (1 + 1e-9)
    assert residuals[(3.0, 3.0)] > 1.2 * FC


def test_cc_stops_at_zero():
    charges = {(3.0, 0.0): -1 * FC, (5.5, 0.0): 2 * FC}
    assert cc_for(charges) == (0.0, charges)


def test_one_negative_charge_is_enough():
    charges = {(3.0, 0.0): 1 * FC, (5.5, 0.0): -1e-21}
    assert cc_for(charges) == (0.0, charges)


@pytest.mark.parametrize("charges", [
    {(3.0, 0.0): 1 * FC, (5.5, 0.0): 1e-21},
    {},
])
def test_cc_without_negative_charge_fails(charges):
    with pytest.raises(ValueError):
        cc_for(charges)


# ------------------------------------------------------------------------------
# Inputs and logs that must fail
# ------------------------------------------------------------------------------

GRID = [(3.0, 0.0), (5.5, 1.5)]
LOG  = """\
q3_charge_fc_3p0_0p0 = -2.53811
q3_step_mv_3p0_0p0 = -2.53812
q3_charge_fc_5p5_1p5 = -3.29057
q3_step_mv_5p5_1p5 = -3.29059
"""


def test_log_reads():
    charges = read_charges(LOG, GRID)
    assert charges == {(3.0, 0.0): pytest.approx(-2.53811 * FC, rel=1e-6, abs=0),
                       (5.5, 1.5): pytest.approx(-3.29057 * FC, rel=1e-6, abs=0)}


@pytest.mark.parametrize("log, message", [
    (LOG.replace("-3.29057", "-3.29x57"), "unreadable"),
    (LOG.replace("-2.53811", "nan"), "unreadable"),
    (LOG.replace("q3_charge_fc_5p5_1p5", "q3_charge_fc_5p5_2p5"), "0 values"),
    (LOG + "q3_step_mv_3p0_0p0 = -2.5\n", "2 values"),
    (LOG.replace("-3.29059", "-3.1"), "ammeter"),
    ("", "0 values"),
])
def test_bad_log_fails(log, message):
    with pytest.raises(SimulationError, match=message):
        read_charges(log, GRID)


def test_missing_subcircuit_fails(cases):
    with pytest.raises(NetlistError, match="no subcircuit sw_tg"):
        charge(_cell(cases, "caps").replace("sw_tg", "sw_other"))


def test_wrong_ports_fail(cases):
    with pytest.raises(NetlistError, match="ports"):
        charge(_cell(cases, "caps").replace("A B GN GP", "B A GN GP"))


def test_command_missing_cell_fails(cases, capsys):
    path = cases / "injection_caps.spice"
    assert injection.main([str(path), "--cell", "sw_none"]) == 1
    assert "no subcircuit sw_none" in capsys.readouterr().err


@pytest.mark.parametrize("grid", [
    {"supplies": (5.51,)},
    {"refs": (3.0,), "vneg": -2.6},
    {"refs": (0.0,), "vpos": 5.51},
    {"refs": (0.0,), "vpos": float("nan")},
    {"refs": (0.5, 0.5)},
    {"edge": 0.0},
    {"refs": ()},
    {"wells": "floating"},
])
def test_bad_grid_fails(cases, grid):
    with pytest.raises(ValueError):
        charge(_cell(cases, "caps"), **grid)


def test_cc_against_every_crossing():
    # The minimax of many points against the exhaustive search over every
    # crossing of two residual lines and every zero of one
    rng = np.random.default_rng(7)
    charges = {(float(vdda), float(ref)): float(q) * FC
               for vdda, ref, q in zip(rng.uniform(3.0, 5.5, 40), rng.uniform(0, 3, 40),
                                       rng.uniform(-8, 3, 40))}
    points = [(key[0], q) for key, q in charges.items()]

    def worst(cc):
        return max(abs(q + cc * vdda) for vdda, q in points)

    crossings = {0.0} | {-q / v for v, q in points}
    crossings |= {-(q1 + q2) / (v1 + v2) for v1, q1 in points for v2, q2 in points}
    best = min((cc for cc in crossings if cc >= 0), key=worst)
    found, _ = cc_for(charges)
    assert found == pytest.approx(best, rel=1e-9, abs=0)
    assert worst(found) == pytest.approx(worst(best), rel=1e-9, abs=0)
