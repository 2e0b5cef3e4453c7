# ------------------------------------------------------------------------------
# tests/test_phase_bench.py      Vg4 lag measure of the phase bench
# ------------------------------------------------------------------------------

import pytest

from drosh.bench import SimulationError, figures, ngspice

# The measure lines are cut from benches/phases.sp, so the test follows the bench.
START = "* Lag of Vg4"

# Falls and rises of 10 ns, so the 10 % points lie 9 ns and 1 ns into each edge.
DECK = """* vg4 lag case
.param vdd = 3.3 vddd = 1.8
VLOWA low_a 0 {{vdd / 10}}
VLOWD low_d 0 {{vddd / 10}}
{sources}
.control
set num_threads=1
tran 1n 40u
{measures}
.endc
.end
"""


def _measures(root):
    text = (root / "benches" / "phases.sp").read_text()
    body = text[text.index(START):text.index(".endc")]
    assert "vg4_lag_ns" in body
    return body


def _g3n(fall_ns):
    start = fall_ns * 1e-9
    return f"VG3N g3n 0 PWL(0 3.3 {start} 3.3 {start + 10e-9} 0)"


def _ccbot(rise_ns):
    start = rise_ns * 1e-9
    return f"VCC ccbot 0 PWL(0 0 {start} 0 {start + 10e-9} 1.8)"


def _lag(root, tmp_path, sources):
    deck = DECK.format(sources="\n".join(sources), measures=_measures(root))
    return figures(ngspice(deck, tmp_path))["vg4_lag_ns"][0]


def test_vg4_after_q3(root, tmp_path):
    # g3n at 10 % at 20009 ns, ccbot at 10 % at 20031 ns
    assert _lag(root, tmp_path, [_g3n(20000), _ccbot(20030)]) == pytest.approx(22, abs=0.2)


def test_vg4_before_q3(root, tmp_path):
    # ccbot at 10 % at 20001 ns, g3n at 10 % at 20039 ns
    assert _lag(root, tmp_path, [_g3n(20030), _ccbot(20000)]) == pytest.approx(-38, abs=0.2)


def test_edge_before_window_is_not_taken(root, tmp_path):
    # An edge before 10 us is reset, not a swap
    sources = [_g3n(5000).replace(")", f" 6e-6 0 6.01e-6 3.3 20e-6 3.3 20.01e-6 0)"),
               _ccbot(20030)]
    assert _lag(root, tmp_path, sources) == pytest.approx(22, abs=0.2)


def test_missing_cc_plate_fails(root, tmp_path):
    with pytest.raises(SimulationError):
        _lag(root, tmp_path, [_g3n(20000)])


def test_vg4_that_never_rises_fails(root, tmp_path):
    with pytest.raises(SimulationError):
        _lag(root, tmp_path, [_g3n(20000), "VCC ccbot 0 0"])


# ------------------------------------------------------------------------------
# Charge per cycle of benches/driver_charge.sp
# ------------------------------------------------------------------------------

# Each supply feeds a steady leakage and one pulse of charge: 1 nA and 1 uA for
# 100 ns (100 fC) on VDDA1, 2 nA and 0.5 uA for 100 ns (50 fC) on VDDA3.
CHARGE_DECK = """* driver charge case
VDDA1 vdda1 0 3.3
VDDA3 vdda3 0 3.3
I1 vdda1 0 PWL(0 1n 200n 1n 200.1n 1.001u 300n 1.001u 300.1n 1n)
I3 vdda3 0 PWL(0 2n 2200n 2n 2200.1n 0.502u 2300n 0.502u 2300.1n 2n)
{control}
.end
"""


def _control(root):
    text = (root / "benches" / "driver_charge.sp").read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def test_charge_per_cycle(root, tmp_path):
    # meas prints its window after the value, so only the echoed lines are read
    log = ngspice(CHARGE_DECK.format(control=_control(root)), tmp_path)
    values = figures("\n".join(line for line in log.splitlines() if "from=" not in line))
    assert values["q1_cycle_fc"][0] == pytest.approx(100, rel=0.01)
    assert values["q3_cycle_fc"][0] == pytest.approx(50, rel=0.01)

    # (2 x 100 + 2 x 50) fC in 100 us is 3 nA, and 2 x 1 + 2 nA of leakage
    assert values["estimate_na"][0] == pytest.approx(7, rel=0.01)


def test_charge_without_q3_supply_fails(root, tmp_path):
    deck = CHARGE_DECK.format(control=_control(root)).replace("VDDA3 vdda3 0 3.3\n", "")
    deck = deck.replace("I3 vdda3 0", "I3 vdda1 0")
    with pytest.raises(SimulationError):
        ngspice(deck, tmp_path)
