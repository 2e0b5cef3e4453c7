# ------------------------------------------------------------------------------
# tests/test_dfrtp_energy.py      Energy a clock cycle of one clocked dfrtp_1
# ------------------------------------------------------------------------------

import pytest

from drosh.analysis import logic
from drosh.bench import SimulationError, ngspice
from drosh.kit import Kit

FLOPS = {logic.FLOP, "sky130_fd_sc_hd__clkinv_1"}

GOOD_LOG = """\
q0_all              =  -9.289e-14 from=  4.500e-08 to=  2.450e-07
d_low_cycle_fj = 16.72
d_high_cycle_fj = 16.72
d_low_leak_na = 0.0335
d_high_leak_na = 0.0753
"""


@pytest.fixture(scope="module")
def kit():
    return Kit.find("sky130A")


# ------------------------------------------------------------------------------
# Liberty figure
# ------------------------------------------------------------------------------

# flop.lib's clock pin reads 15 fJ a rise and 25 fJ a fall at 60 ps
def test_clock_energy(cases):
    cells = logic.liberty_cells(cases / "synth" / "flop.lib", FLOPS)
    assert logic.clock_energy(cells[logic.FLOP]) == pytest.approx(0.040, rel=1e-12)
    assert logic.clock_energy(cells[logic.FLOP], slew=0.01) == pytest.approx(0.030, rel=1e-12)


def test_clock_energy_of_no_flop_fails(cases):
    cells = logic.liberty_cells(cases / "synth" / "flop.lib", FLOPS)
    with pytest.raises(logic.LogicError, match="not a flip-flop"):
        logic.clock_energy(cells["sky130_fd_sc_hd__clkinv_1"])
    cells[logic.FLOP].pins["CLK"].arcs = []
    with pytest.raises(logic.LogicError, match="no internal power tables"):
        logic.clock_energy(cells[logic.FLOP])


# ------------------------------------------------------------------------------
# Bench on known supply pulses
# ------------------------------------------------------------------------------

# In place of the flip-flops each supply feeds a steady current and one pulse a
# clock period, timed with the clock: 1 uA and 10 uA for 1 ns (10 fC, 18 fJ at
# 1.8 V) on VDD0, 2 uA and 5 uA for 1 ns (5 fC, 9 fJ) on VDD1. Left in, the
# steady currents would add 36 and 72 fJ a cycle.
PULSES = ["I0 vddd0 0 PULSE(1u 11u {period / 2 - 10p} 10p 10p 990p {period} {lead + cycles})",
          "I1 vddd1 0 PULSE(2u 7u {period / 2 - 10p} 10p 10p 990p {period} {lead + cycles})"]


def test_energy_of_known_pulses(kit, tmp_path):
    result = logic.read_energy(ngspice(logic.energy_deck(kit, lines=PULSES), tmp_path))
    assert result["d_low_cycle_fj"] == pytest.approx(18, rel=0.005)
    assert result["d_high_cycle_fj"] == pytest.approx(9, rel=0.005)
    assert result["d_low_leak_na"] == pytest.approx(1000, rel=1e-3)
    assert result["d_high_leak_na"] == pytest.approx(2000, rel=1e-3)


def test_bench_without_a_supply_fails(kit, tmp_path):
    deck = logic.energy_deck(kit, lines=PULSES)
    assert "VDD1 vddd1 0 {vdd}\n" in deck
    with pytest.raises(SimulationError):
        ngspice(deck.replace("VDD1 vddd1 0 {vdd}\n", ""), tmp_path)


def test_read_energy_log():
    assert logic.read_energy(GOOD_LOG) == {"d_low_cycle_fj": 16.72, "d_high_cycle_fj": 16.72,
                                           "d_low_leak_na": 0.0335, "d_high_leak_na": 0.0753}


@pytest.mark.parametrize("old, new, message", [
    ("d_high_cycle_fj = 16.72\n", "",                      "0 readable values of d_high_cycle_fj"),
    ("d_low_leak_na = 0.0335\n",  "",                      "0 readable values of d_low_leak_na"),
    ("d_low_cycle_fj = 16.72",    "d_low_cycle_fj = -0.4", "not energy drawn"),
    ("d_low_cycle_fj = 16.72",    "d_low_cycle_fj = 0",    "not energy drawn"),
    ("d_high_cycle_fj = 16.72",   "d_high_cycle_fj = nan", "d_high_cycle_fj"),
])
def test_bad_energy_log_fails(old, new, message):
    with pytest.raises(SimulationError, match=message):
        logic.read_energy(GOOD_LOG.replace(old, new))


# ------------------------------------------------------------------------------
# Cell netlists
# ------------------------------------------------------------------------------

def test_deck_holds_two_flops(kit):
    deck = logic.energy_deck(kit).splitlines()
    assert "XD0 clk vssd reset_b vssd vssd vddd0 vddd0 q0 sky130_fd_sc_hd__dfrtp_1" in deck
    assert "XD1 clk dhigh reset_b vssd vssd vddd1 vddd1 q1 sky130_fd_sc_hd__dfrtp_1" in deck
    assert sum(line.startswith(".subckt sky130_fd_sc_hd__dfrtp_1 ") for line in deck) == 1


def test_folder_without_the_flop_fails(kit, tmp_path):
    (tmp_path / "other.spice").write_text(".subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(logic.LogicError, match=f"no subcircuit {logic.FLOP} in"):
        logic.energy_deck(kit, tmp_path)


def test_flop_with_other_pins_fails(kit, tmp_path):
    (tmp_path / "flop.spice").write_text(f".subckt {logic.FLOP} CLK D VGND VNB VPB VPWR Q\n.ends\n")
    with pytest.raises(logic.LogicError, match="has pins"):
        logic.energy_deck(kit, tmp_path)
