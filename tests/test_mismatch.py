# ------------------------------------------------------------------------------
# tests/test_mismatch.py      Mismatch statistics, log reading and a short run
# ------------------------------------------------------------------------------

import math
import re
import tomllib

import pytest

from drosh import build
from drosh.analysis import junctions, mismatch
from drosh.bench import SimulationError, compose, ngspice
from drosh.kit import Kit, KitError
from drosh.analysis.mismatch import (Finger, MismatchError, Sample, pelgrom, read_sample, read_shifts,
                            spread, spreads)
from drosh.netlist import NetlistError

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


@pytest.fixture(scope="module")
def log(cases):
    return (cases / "mismatch_sample.txt").read_text()


@pytest.fixture(scope="module")
def standin(cases, tmp_path_factory):
    """The stand-in pair around the schematic sw_tg."""
    folder = tmp_path_factory.mktemp("build")
    build.build(cases.parent.parent / "drosh" / "cells.toml", folder, only=["sw_tg"])
    return "\n".join([(cases / "sw_pair_standin.spice").read_text(),
                      (folder / "spice" / "sw_tg.spice").read_text()])


def _sample(seed, fixed, signal=0.0, cap=0.0):
    """A sample whose Q1 less Q2 is `fixed` and `signal` Ohm at every level and
    whose C at IN less C at RC is `cap` aF."""
    ron, caps = {}, {}
    for position, step in (("fixed", fixed), ("signal", signal)):
        ron["q1", position] = (2.0 + step * 1e-3,) * 3
        ron["q2", position] = (2.0,) * 3
        caps["q1", position] = 10.0 + cap * 1e-3
        caps["q2", position] = 10.0
    return Sample(seed, ron, caps)


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def test_known_mean_and_sigma():
    found = spread([1.0, 2.0, 3.0, 4.0])
    assert found.mean == pytest.approx(2.5)
    assert found.sigma == pytest.approx(math.sqrt(5 / 3))
    assert found.three_sigma == pytest.approx(3 * math.sqrt(5 / 3))


def test_two_values_are_enough():
    found = spread([1.0, 3.0])
    assert (found.mean, found.sigma) == (pytest.approx(2.0), pytest.approx(math.sqrt(2)))


def test_one_value_fails():
    with pytest.raises(MismatchError, match="no sigma"):
        spread([1.0])


@pytest.mark.parametrize("values, largest", [
    ([-5.0, 3.0], -5.0), ([3.0, -5.0], -5.0), ([5.0, -3.0], 5.0), ([-3.0, 5.0], 5.0)])
def test_largest_magnitude_in_either_order(values, largest):
    assert spread(values).largest == largest


def test_value_not_finite_fails():
    with pytest.raises(MismatchError, match="not finite"):
        spread([1.0, math.nan, 2.0])


def test_differences_of_a_sample():
    found = _sample(1, 3.0, -2.0, 50.0).differences()
    assert found["ron fixed 1.5 V"] == pytest.approx(3.0)
    assert found["ron signal 2.9 V"] == pytest.approx(-2.0)
    assert found["C fixed"] == pytest.approx(50.0)


def test_spreads_over_samples():
    found = spreads([_sample(1, 1.0), _sample(2, 3.0), _sample(3, 5.0)], 3)
    assert found["ron fixed 0.1 V"].mean == pytest.approx(3.0)
    assert found["ron fixed 0.1 V"].sigma == pytest.approx(2.0)
    assert found["ron signal 0.1 V"].sigma == pytest.approx(0.0)


def test_fewer_samples_than_asked_fail():
    with pytest.raises(MismatchError, match="2 samples came back of the 3 asked"):
        spreads([_sample(1, 1.0), _sample(2, 3.0)], 3)


# ------------------------------------------------------------------------------
# Limits of the run, checked before any ngspice run
# ------------------------------------------------------------------------------

def test_seeds_at_the_limits():
    assert mismatch.draws(2, 1) == [1, 2]
    assert mismatch.draws(2, mismatch.SEED_MAX - 1) == [mismatch.SEED_MAX - 1, mismatch.SEED_MAX]


@pytest.mark.parametrize("samples, seed", [(1, 1), (2, 0), (2, mismatch.SEED_MAX)])
def test_seeds_past_the_limits_fail(samples, seed):
    with pytest.raises(MismatchError):
        mismatch.draws(samples, seed)


def test_one_sample_fails_on_the_command_line(root, capsys):
    code = mismatch.main([str(root / "tests" / "cases" / "mismatch_caps.spice"), "--samples", "1"])
    assert code == 1
    assert "no sigma" in capsys.readouterr().err


def test_missing_netlist_fails_on_the_command_line(tmp_path, capsys):
    assert mismatch.main([str(tmp_path / "absent.spice")]) == 1
    assert "not found" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------

def test_log_reads_back(log):
    sample = read_sample(log, 7)
    assert sample.seed == 7
    assert sample.ron["q1", "fixed"] == (2.5, 4.4, 2.3)
    assert sample.cap["q2", "signal"] == 10.125
    found = sample.differences()
    assert found["ron fixed 0.1 V"] == pytest.approx(10.0)
    assert found["ron fixed 1.5 V"] == pytest.approx(-50.0)
    assert found["ron signal 2.9 V"] == pytest.approx(30.0)
    assert found["C fixed"] == pytest.approx(800.0)
    assert found["C signal"] == pytest.approx(875.0)


def test_missing_figure_fails(log):
    with pytest.raises(MismatchError, match="0 values of c_rc_signal_ff"):
        read_sample(log.replace("c_rc_signal_ff = 10.125\n", ""), 1)


def test_missing_level_fails(log):
    with pytest.raises(MismatchError, match="2 values of ron_q2_fixed_kohm"):
        read_sample(log.replace("ron_q2_fixed_kohm = 2.3\n", ""), 1)


def test_garbled_figure_fails(log):
    with pytest.raises(SimulationError, match="unreadable"):
        read_sample(log.replace("ron_q1_fixed_kohm = 4.4", "ron_q1_fixed_kohm = 4.4.1"), 1)


def test_empty_log_fails():
    with pytest.raises(MismatchError):
        read_sample("", 1)


def test_zero_ron_fails(log):
    with pytest.raises(MismatchError, match="not above zero"):
        read_sample(log.replace("ron_q1_signal_kohm = 2.4", "ron_q1_signal_kohm = 0"), 1)


# ------------------------------------------------------------------------------
# Estimates of sigma
# ------------------------------------------------------------------------------

CONSTANTS = {NFET: 0.01}


def test_pelgrom_of_one_device():
    # sigma(Vt) 10 mV over 0.5 V of overdrive moves 1 mS by 2 %, or 20 Ohm of 1 kOhm
    finger = Finger(NFET, 1.0, 1.0, 1e-3, 1.5, 1.0)
    assert pelgrom([finger], CONSTANTS) == pytest.approx(20.0)


def test_pelgrom_leaves_out_a_device_below_threshold():
    fingers = [Finger(NFET, 1.0, 1.0, 1e-3, 1.5, 1.0), Finger(NFET, 4.0, 1.0, 1e-3, 0.5, 1.0)]
    assert pelgrom(fingers, CONSTANTS) == pytest.approx(5.0)


def test_pelgrom_with_no_device_on_fails():
    with pytest.raises(MismatchError, match="above threshold"):
        pelgrom([Finger(NFET, 1.0, 1.0, 1e-9, 0.9, 1.0)], CONSTANTS)


def _shift_log(base, shifts):
    lines = []
    for name, (one, two) in [("base", base)] + list(shifts.items()):
        for _ in range(6):
            lines += [f"{name}_q1_kohm = {one}", f"{name}_q2_kohm = {two}"]
    return "\n".join(lines)


def test_shifts_add_in_quadrature():
    devices = {"q1": [("m.xdut.a", NFET)], "q2": [("m.xdut.b", NFET)]}
    log = _shift_log((2.0, 2.0), {"shift_q1_0": (2.003, 2.0), "shift_q2_0": (2.0, 2.004)})
    found = read_shifts(log, devices)
    assert len(found) == 6
    assert all(value == pytest.approx(5.0) for value in found.values())


def test_shift_missing_fails():
    devices = {"q1": [("m.xdut.a", NFET)], "q2": [("m.xdut.b", NFET)]}
    with pytest.raises(MismatchError, match="shift_q2_0"):
        read_shifts(_shift_log((2.0, 2.0), {"shift_q1_0": (2.003, 2.0)}), devices)


def test_kit_matching_constants():
    found = mismatch.coefficients(Kit.find("sky130A"), [NFET, PFET])
    assert found == {NFET: pytest.approx(8.2e-3), PFET: pytest.approx(12e-3)}


def test_model_without_constant_fails():
    with pytest.raises(MismatchError, match="no threshold matching constant"):
        mismatch.coefficients(Kit.find("sky130A"), ["sky130_fd_pr__nfet_unknown"])


def test_wrong_kit_fails():
    with pytest.raises(KitError):
        Kit.find("nokit")


# ------------------------------------------------------------------------------
# Netlists and the bench deck
# ------------------------------------------------------------------------------

def _sw_tg_fingers(root):
    cells = {cell["name"]: cell for cell in
             tomllib.loads((root / "drosh" / "cells.toml").read_text())["cell"]}
    return cells["sw_tg"]["nfet"]["fingers"] + cells["sw_tg"]["pfet"]["fingers"]


def test_devices_of_the_stand_in(root, standin):
    found = mismatch.switch_devices(standin, "sw_pair")
    assert [len(found[switch]) for switch in ("q1", "q2")] == [_sw_tg_fingers(root)] * 2
    assert all(path.startswith("m.xdut.x1.") for path, _ in found["q1"])
    assert all(path.startswith("m.xdut.x2.") for path, _ in found["q2"])


def test_dummies_belong_to_neither_switch(root):
    build.build(root / "drosh" / "cells.toml", root / "build", only=["sw_pair"])
    found = mismatch.switch_devices((root / "build" / "spice" / "sw_pair.spice").read_text(),
                                    "sw_pair")
    assert [len(found[switch]) for switch in ("q1", "q2")] == [_sw_tg_fingers(root)] * 2


def test_wrong_port_order_fails(cases):
    text = (cases / "mismatch_caps.spice").read_text().replace("IN M RC", "M IN RC")
    with pytest.raises(NetlistError, match="has ports"):
        mismatch.switch_devices(text, "sw_pair")


def test_cell_without_switch_devices_fails(cases):
    with pytest.raises(NetlistError, match="between IN and M"):
        mismatch.switch_devices((cases / "mismatch_caps.spice").read_text(), "sw_pair")


def test_deck_holds_the_conditions_of_the_report(root):
    deck = (root / "benches" / "mismatch.sp").read_text()
    assert ".param vneg=-0.3 level=1.5 freq=10k" in deck
    assert (mismatch.VNEG, mismatch.LEVEL, mismatch.FREQ) == (-0.3, 1.5, 10e3)
    levels = mismatch.LEVELS
    assert deck.count(f"dc VCM {levels[0]:g} {levels[-1]:g} {levels[1] - levels[0]:g}") == 2
    assert mismatch.seeded(deck, 42).count(".option seed=42") == 1


def test_deck_without_seed_fails(root):
    deck = (root / "benches" / "mismatch.sp").read_text().replace(".option seed=1\n", "")
    with pytest.raises(MismatchError, match="seed"):
        mismatch.seeded(deck, 1)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_bench_reads_resistors_and_capacitors(root, cases, tmp_path):
    deck = compose((root / "benches" / "mismatch.sp").read_text(),
                   [(cases / "mismatch_caps.spice").read_text()], corner="tt_mm")
    sample = read_sample(ngspice(deck, tmp_path), 1)
    for position in mismatch.POSITIONS:
        assert sample.ron["q1", position] == pytest.approx((2.2,) * 3, rel=1e-4, abs=0)
        assert sample.ron["q2", position] == pytest.approx((3.3,) * 3, rel=1e-4, abs=0)
        assert sample.cap["q1", position] == pytest.approx(6.0, rel=1e-4, abs=0)
        assert sample.cap["q2", position] == pytest.approx(8.0, rel=1e-4, abs=0)


def test_two_samples_of_the_stand_in(standin, tmp_path):
    result = mismatch.run(standin, samples=2, seed=1)
    assert [sample.seed for sample in result.samples] == [1, 2]

    # Two equal sw_tg: equal ron, and C at IN less C at RC is sw_tg's junction
    # at B less that at A, since IN is Q1's B and RC is Q2's A
    nominal = result.nominal.differences()
    for name, value in nominal.items():
        if name.startswith("ron"):
            assert abs(value) < 0.5, name
    cell = standin[standin.index(".subckt sw_tg"):]
    found = junctions.measure(cell, "sw_tg", "tt", 3.3, 27, 1.5)
    assert nominal["C fixed"] == pytest.approx((found["cap_B"] - found["cap_A"]) * 1e3,
                                               rel=0.03, abs=0)
    # wells at the signal hold the junctions at zero bias, where they are larger
    assert 1.0 < nominal["C signal"] / nominal["C fixed"] < 3.0

    # Each draw moves Q1 against Q2, and the two draws differ
    first, second = (sample.differences() for sample in result.samples)
    assert abs(first["ron fixed 1.5 V"]) > 1.0
    assert first["ron fixed 1.5 V"] != pytest.approx(second["ron fixed 1.5 V"], abs=0.1)

    # Pelgrom's relation and the threshold shifts within a factor of 2 where
    # both devices conduct
    for name in ("ron fixed 1.5 V", "ron signal 1.5 V"):
        ratio = result.estimate["pelgrom"][name] / result.estimate["shifts"][name]
        assert 0.5 < ratio < 2.0, name

    text = mismatch.report(result, 2, "python3 -m drosh.analysis.mismatch (test)", "stand-in", "sw_pair")
    assert re.search(r"^ron fixed 1\.5 V\s", text, re.MULTILINE)
    assert "ngspice seeds 1 to 2" in text

    # The same seed draws the same sample again
    deck = compose(mismatch.seeded((mismatch.BENCH).read_text(), 1), [standin], "tt_mm")
    again = read_sample(ngspice(deck, tmp_path), 1)
    assert again.ron == result.samples[0].ron
