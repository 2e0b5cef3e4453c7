# ------------------------------------------------------------------------------
# tests/test_eq1_transient.py      eq. (1) against a transient of the chopper
# ------------------------------------------------------------------------------

import pytest

from drosh import bench, build
from drosh.analysis import ct
from drosh.bench import figures, ngspice
from drosh.analysis.equations import c_total, db, efficiency, tau_of

PERIOD = 100e-6
T_ON   = 2.34e-6
R_S    = 30e6
C_A    = 1e-12

# The switches add only 1.5 % to C_A and move eq. (1) by 0.08 dB (doc/study.md
# Section 1.1), so the tolerance is held under that and C_A alone has to miss
# it as well.
TOLERANCE_DB = 0.05

SWITCHES = """\
.subckt chopper_ct IN M RC REF GN1 GP1 GN2 GP2 GN3 GP3 PW NW VSS
X1 IN M   GN1 GP1 PW NW VSS sw_tg
X2 M  RC  GN2 GP2 PW NW VSS sw_tg
X3 M  REF GN3 GP3 PW NW VSS sw_tg
.ends chopper_ct
"""

# Q1 closed, Q2 and Q3 open
BIAS = {
    "IN":  1.5, "M":   1.5, "RC":  1.5, "REF": 1.5,
    "GN1": 3.3, "GP1": 0.0,
    "GN2": 0.0, "GP2": 3.3,
    "GN3": 0.0, "GP3": 3.3,
    "PW":  0.0, "NW":  3.3, "VSS": 0.0,
}


def _eq1_db(c_t):
    return db(efficiency(tau_of(c_t, R_S), PERIOD, T_ON, R_S))


def test_eq1_matches_transient_at_30_megohm(root, tmp_path):
    build.build(root / "drosh" / "cells.toml", tmp_path, only=["sw_tg"])
    cell = (tmp_path / "spice" / "sw_tg.spice").read_text()

    # Transient
    deck = bench.compose((root / "benches" / "eq1_tran.sp").read_text(), [cell])
    values = figures(ngspice(deck, tmp_path))
    window = values["window_stop_us"][0] - values["window_start_us"][0]
    assert window == pytest.approx(PERIOD * 1e6)
    transient = db(values["eff_tran"][0])

    # C_T at M and IN
    terms = ct.terms(cell + SWITCHES, "chopper_ct", ["M", "IN"], BIAS, folder=tmp_path)
    total = c_total(terms, C_A).total
    predicted = _eq1_db(total)

    print(f"\ntransient {transient:.3f} dB, eq. (1) {predicted:.3f} dB, C_T {total * 1e15:.2f} fF")
    assert predicted == pytest.approx(transient, abs=TOLERANCE_DB)
    for moved in (2 * total, total / 2, C_A):
        print(f"eq. (1) at {moved * 1e15:.1f} fF: {_eq1_db(moved):.3f} dB")
        assert abs(_eq1_db(moved) - transient) > TOLERANCE_DB, f"C_T of {moved * 1e15:.1f} fF"
