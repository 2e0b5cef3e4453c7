# ------------------------------------------------------------------------------
# tests/test_equations.py      eq. (1) and eq. (2) against hand results
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from drosh.analysis.equations import (EquationError, Term, c_total, db, efficiency, efficiency_ideal,
                             rs_at, tau_of)

PERIOD = 100e-6
T_ON   = 2.34e-6


def fourier(tau, sign=-1.0, period=PERIOD, t_on=T_ON, points=400001):
    """|(1/T) integral of V_o e^(-j w t)| for a rise of 1 - e^(sign t / tau) while Q3 is open."""
    open_time = period / 2 - t_on
    time = np.linspace(0.0, open_time, points)
    rise = 1.0 - np.exp(sign * time / tau)
    return abs(np.trapezoid(rise * np.exp(-2j * math.pi * time / period), time)) / period


# ------------------------------------------------------------------------------
# eq. (1)
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("r_source, r_total", [(0.0, math.inf), (1e6, 1e9), (3e7, 1e8)])
def test_tau_zero_is_square_wave(r_source, r_total):
    hand = math.cos(math.pi * T_ON / PERIOD) / math.pi * (
        1.0 if math.isinf(r_total) else r_total / (r_source + r_total))
    assert efficiency(0.0, PERIOD, T_ON, r_source, r_total) == pytest.approx(hand, rel=1e-12, abs=0)
    assert efficiency_ideal(PERIOD, T_ON, r_source, r_total) == pytest.approx(hand, rel=1e-12, abs=0)


@pytest.mark.parametrize("tau", [5e-6, 20e-6, 60e-6])
def test_against_fourier_integral(tau):
    numeric = fourier(tau)
    assert efficiency(tau, PERIOD, T_ON) == pytest.approx(numeric, rel=1e-4, abs=0)

    # factor of 2 in tau, and a rising exponent in place of a falling one
    assert abs(efficiency(2 * tau, PERIOD, T_ON) / numeric - 1) > 0.01
    assert abs(efficiency(tau / 2, PERIOD, T_ON) / numeric - 1) > 0.01
    assert abs(fourier(tau, sign=+1.0) / numeric - 1) > 0.01


def test_falls_with_tau():
    values = [efficiency(tau, PERIOD, T_ON) for tau in (0.0, 1e-6, 1e-5, 1e-4)]
    assert values == sorted(values, reverse=True)


def test_budget_of_the_plan():
    # 8.7 pF is the C_T at which eq. (1) is 1 dB down at R_S = 1 MOhm
    assert rs_at(-1.0, 8.7e-12, PERIOD, T_ON) == pytest.approx(1e6, rel=0.02, abs=0)
    efficiency_1m = efficiency(tau_of(8.7e-12, 1e6), PERIOD, T_ON, 1e6)
    assert db(efficiency_1m / efficiency_ideal(PERIOD, T_ON)) == pytest.approx(-1.0, abs=0.02)


def test_rs_at_scales_with_ct():
    small, large = rs_at(-6, 1e-12, PERIOD, T_ON), rs_at(-6, 4e-12, PERIOD, T_ON)
    assert small / large == pytest.approx(4.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("arguments, message", [
    ((1e-6, PERIOD, PERIOD / 2), "no open time"),
    ((-1e-6, PERIOD, T_ON), "tau must be"),
    ((math.nan, PERIOD, T_ON), "tau must be"),
    ((1e-6, 0.0, T_ON), "T must be"),
    ((1e-6, PERIOD, None), "t_on is missing"),
    ((1e-6, PERIOD, "2u"), "not a number"),
])
def test_bad_arguments_fail(arguments, message):
    with pytest.raises(EquationError, match=message):
        efficiency(*arguments)


def test_rs_at_fails_outside_range():
    with pytest.raises(EquationError, match="not crossed"):
        rs_at(-6, 1e-12, PERIOD, T_ON, high=1e5)


# ------------------------------------------------------------------------------
# eq. (2)
# ------------------------------------------------------------------------------

WELL  = Term("q1:d-b", 30e-15, "PW", "junction")
GATE  = Term("q1:d-g", 2e-15, "G1", "gate")
WIRE  = Term("c0", 0.5e-15, "NW", "wiring")


@pytest.mark.parametrize("terms", [[WELL, GATE, WIRE], [WIRE, GATE, WELL]])
def test_sum_in_both_orders(terms):
    total = c_total(terms, 1e-12, {"PW": 0.9, "NW": 0.5})
    assert total.total == pytest.approx(1e-12 + 3e-15 + 2e-15 + 0.25e-15, rel=1e-12, abs=0)
    assert total.less_ca == pytest.approx(5.25e-15, rel=1e-12, abs=0)
    assert total.by_kind()["junction"] == pytest.approx(3e-15, rel=1e-12, abs=0)
    assert total.by_kind(weighted=False)["junction"] == pytest.approx(30e-15, rel=1e-12, abs=0)


def test_gain_zero_and_one():
    terms = [WELL, GATE, WIRE]
    assert c_total(terms, 1e-12, {"PW": 0.0, "NW": 0.0}).less_ca == pytest.approx(32.5e-15, rel=1e-6, abs=0)
    assert c_total(terms, 1e-12).less_ca == pytest.approx(32.5e-15, rel=1e-6, abs=0)
    assert c_total(terms, 1e-12, {"PW": 1.0, "NW": 1.0}).less_ca == pytest.approx(2e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("terms, ca, gains, message", [
    ([Term("q1:d-b", -1e-15, "PW")], 1e-12, {}, "must be at least 0"),
    ([Term("q1:d-b", None, "PW")], 1e-12, {}, "is missing"),
    ([Term("q1:d-b", "1f", "PW")], 1e-12, {}, "not a number"),
    ([WELL], None, {}, "C_a is missing"),
    ([WELL], -1e-12, {}, "C_a must be"),
    ([], 1e-12, {}, "no capacitance terms"),
    ([WELL, WELL], 1e-12, {}, "appears twice"),
    ([WELL], 1e-12, {"PW": 1.001}, "above 1"),
    ([WELL], 1e-12, {"PW": -0.1}, "gain of PW must be"),
    ([("q1:d-b", 1e-15)], 1e-12, {}, "not a Term"),
])
def test_bad_terms_fail(terms, ca, gains, message):
    with pytest.raises(EquationError, match=message):
        c_total(terms, ca, gains)
