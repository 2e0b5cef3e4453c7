# ------------------------------------------------------------------------------
# drosh/analysis/equations.py      Chopper efficiency and the C_T sum at M
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

from scipy.optimize import brentq


class EquationError(ValueError):
    pass


def _positive(name, value, zero=False, infinite=False):
    if value is None:
        raise EquationError(f"{name} is missing")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise EquationError(f"{name} is not a number: {value!r}") from None
    if math.isnan(value) or (math.isinf(value) and not infinite) or value < 0 \
            or (value == 0 and not zero):
        raise EquationError(f"{name} must be {'at least' if zero else 'above'} 0, not {value}")
    return value


# ------------------------------------------------------------------------------
# eq. (1)
# ------------------------------------------------------------------------------

def divider(r_source, r_total):
    """R_T / (R_S + R_T); an R_T of inf is an open input."""
    r_source = _positive("R_S", r_source, zero=True)
    r_total = _positive("R_T", r_total, infinite=True)
    return 1.0 if math.isinf(r_total) else r_total / (r_source + r_total)


def efficiency(tau, period, t_on, r_source=0.0, r_total=math.inf):
    """Fundamental of V_o over V_S for the exponential rise of time constant tau.

    The fundamental is the complex Fourier coefficient (1/T) times the integral
    over one period, which gives cos(pi t_on / T) / pi for a square wave.
    """
    tau = _positive("tau", tau, zero=True)
    period = _positive("T", period)
    t_on = _positive("t_on", t_on, zero=True)
    if t_on >= period / 2:
        raise EquationError(f"t_on of {t_on} leaves no open time in a half period of {period / 2}")
    if tau == 0:
        return efficiency_ideal(period, t_on, r_source, r_total)

    omega = 2 * math.pi / period
    turn = complex(math.cos(omega * t_on), -math.sin(omega * t_on))
    square = 1j / (2 * math.pi) * (1 + turn)
    settle = (math.exp(-(period / 2 - t_on) / tau) + turn) / (period / tau + 2j * math.pi)
    return divider(r_source, r_total) * abs(square + settle)


def efficiency_ideal(period, t_on, r_source=0.0, r_total=math.inf):
    """eq. (1) at tau = 0."""
    period = _positive("T", period)
    t_on = _positive("t_on", t_on, zero=True)
    return divider(r_source, r_total) * math.cos(math.pi * t_on / period) / math.pi


def parallel(first, second):
    if math.isinf(first):
        return second
    if math.isinf(second):
        return first
    return first * second / (first + second)


def tau_of(c_total, r_source, r_total=math.inf):
    """C_T (R_S // R_T)."""
    return _positive("C_T", c_total, zero=True) * parallel(
        _positive("R_S", r_source, zero=True), _positive("R_T", r_total, infinite=True))


def db(ratio):
    return 20 * math.log10(ratio)


# ------------------------------------------------------------------------------
# eq. (2)
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Term:
    """One capacitance at M, to `net`; a term on a bootstrapped net is weighted."""
    name: str
    farads: float
    net: str = ""
    kind: str = ""


@dataclass(frozen=True)
class Total:
    total: float
    ca: float
    terms: tuple
    weighted: tuple

    @property
    def less_ca(self):
        return self.total - self.ca

    def by_kind(self, weighted=True):
        sums = {}
        for term, value in zip(self.terms, self.weighted if weighted else
                               [term.farads for term in self.terms]):
            sums[term.kind] = sums.get(term.kind, 0.0) + value
        return sums


def c_total(terms, ca, gains=None):
    """eq. (2): C_a plus every term, each times (1 - A) of its net in `gains`."""
    gains = dict(gains or {})
    ca = _positive("C_a", ca, zero=True)
    terms = list(terms)
    if not terms:
        raise EquationError("no capacitance terms")
    for net, gain in gains.items():
        gain = _positive(f"gain of {net}", gain, zero=True)
        if gain > 1:
            raise EquationError(f"gain of {net} is {gain}, above 1, which makes its terms negative")
        gains[net] = gain

    names, weighted = set(), []
    for term in terms:
        if not isinstance(term, Term):
            raise EquationError(f"{term!r} is not a Term")
        if term.name in names:
            raise EquationError(f"term {term.name} appears twice")
        names.add(term.name)
        farads = _positive(f"term {term.name}", term.farads, zero=True)
        weighted.append(farads * (1 - gains.get(term.net, 0.0)))
    return Total(ca + sum(weighted), ca, tuple(terms), tuple(weighted))


def rs_at(target_db, capacitance, period, t_on, r_total=math.inf, low=1e2, high=1e12):
    """R_S at which eq. (1) reaches target_db against its value at tau = 0 and R_S = 0."""
    reference = efficiency_ideal(period, t_on)

    def gap(log_rs):
        rs = 10 ** log_rs
        value = efficiency(tau_of(capacitance, rs, r_total), period, t_on, rs, r_total)
        return db(value / reference) - target_db

    if gap(math.log10(low)) < 0 or gap(math.log10(high)) > 0:
        raise EquationError(f"{target_db} dB is not crossed between {low:g} and {high:g} Ohm")
    return 10 ** brentq(gap, math.log10(low), math.log10(high), xtol=1e-9)


__all__ = ["EquationError", "Term", "Total", "c_total", "db", "divider", "efficiency",
           "efficiency_ideal", "parallel", "rs_at", "tau_of"]
