# ------------------------------------------------------------------------------
# tests/test_sizing.py      Candidate choice of the switch sizing
# ------------------------------------------------------------------------------

import pytest

from drosh import sizing
from drosh.bench import SimulationError
from drosh.sizing import Candidate, Figure, SizingError, Trial, choose

NARROW = Candidate(1.0, 1, 2)
MIDDLE = Candidate(1.0, 2, 2)
WIDE   = Candidate(1.0, 2, 4)
ROWS   = ["ron_boot", "ron_fixed"]


def fake(table):
    """Measure that looks figures up by candidate: (row, corner, value) triples."""
    def measure(candidate):
        return [Figure(row, corner, value, 10.0) for row, corner, value in table[candidate]]
    return measure


def passing(extra=()):
    return [("ron_boot", "tt", 4.0), ("ron_fixed", "tt", 7.0), *extra]


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

def test_small_miss_chooses_wider():
    table = {NARROW: passing([("ron_fixed", "ss_cold", 10.05)]),
             MIDDLE: passing([("ron_fixed", "ss_cold", 9.2)]),
             WIDE:   passing()}
    chosen, trials = choose([NARROW, MIDDLE, WIDE], fake(table), ROWS)
    assert chosen.candidate == MIDDLE
    assert [trial.candidate for trial in trials] == [NARROW, MIDDLE]


def test_just_inside_keeps_narrow():
    table = {NARROW: passing([("ron_fixed", "ss_cold", 9.99)]), MIDDLE: passing()}
    chosen, _ = choose([NARROW, MIDDLE], fake(table), ROWS)
    assert chosen.candidate == NARROW


@pytest.mark.parametrize("order", [[("tt", 9.0), ("ss_cold", 10.2)], [("ss_cold", 10.2), ("tt", 9.0)]])
def test_worst_corner_in_both_orders(order):
    trial = Trial(NARROW, [Figure("ron_fixed", corner, value, 10.0) for corner, value in order])
    worst = trial.worst("ron_fixed")
    assert (worst.corner, worst.value, worst.met) == ("ss_cold", 10.2, False)


@pytest.mark.parametrize("values", [(-0.3, -0.1), (-0.1, -0.3)])
def test_zero_limit_keeps_the_greatest_charge(values):
    trial = Trial(WIDE, [Figure("q3_charge", f"c{index}", value, 0.0)
                         for index, value in enumerate(values)])
    assert trial.worst("q3_charge").value == -0.1 and trial.meets(["q3_charge"])
    trial.figures.append(Figure("q3_charge", "c9", 0.01, 0.0))
    assert not trial.meets(["q3_charge"])


def test_unmeasured_row_is_not_met():
    trial = Trial(NARROW, [Figure("ron_boot", "tt", 1.0, 10.0)])
    assert not trial.meets(ROWS)


def test_nothing_meets_fails():
    table = {NARROW: passing([("ron_boot", "ss_cold", 12.0)]),
             WIDE:   passing([("ron_boot", "ss_cold", 10.5)])}
    with pytest.raises(SizingError, match="no candidate of 2"):
        choose([NARROW, WIDE], fake(table), ROWS)


# ------------------------------------------------------------------------------
# Corners and bench output
# ------------------------------------------------------------------------------

def test_lock_corners(root):
    found = sizing.corners(root / "signoff" / "chopper.limits.toml")
    assert [corner.name for corner in found][:2] == ["tt", "ss_cold"]
    assert len(found) == 7
    hot = sizing.hot(found)
    assert all(corner.temp == 125 for corner in hot)
    assert len({(corner.process, corner.vdd) for corner in hot}) == len(hot) == 6


@pytest.mark.parametrize("name, message", [
    ("limits_no_corner.toml", "names no corner"),
    ("garbled.toml", "cannot read"),
    ("absent.toml", "cannot read"),
])
def test_bad_limits_fail(cases, name, message):
    with pytest.raises(SizingError, match=message):
        sizing.corners(cases / name)


@pytest.mark.parametrize("values, message", [
    ({}, "printed no ron_fixed_kohm"),
    ({"ron_fixed_kohm": [1.0] * 30}, "30 values"),
])
def test_short_bench_output_fails(values, message):
    with pytest.raises(SimulationError, match=message):
        sizing._needed(values, "ron_fixed_kohm", 31)


# ------------------------------------------------------------------------------
# Result file
# ------------------------------------------------------------------------------

def test_result_round_trip(tmp_path):
    path = tmp_path / "sizing.toml"
    shunt = Candidate(1.0, 6, 3, pfet_l=0.6)
    sizing.write_result(path, NARROW, shunt, 0.99e-15)
    assert sizing.read_result(path) == (NARROW, shunt, pytest.approx(0.99e-15))


@pytest.mark.parametrize("change", [("[shunt]", "[shnut]"), ("farads = ", "farads = x"),
                                    ("nfet_fingers = 6", "nfet_fingers = six")])
def test_garbled_result_fails(tmp_path, change):
    path = tmp_path / "sizing.toml"
    sizing.write_result(path, NARROW, Candidate(1.0, 6, 3), 1e-15)
    path.write_text(path.read_text().replace(*change))
    with pytest.raises(SizingError, match="cannot read the sizing result"):
        sizing.read_result(path)


def test_chosen_cells_match_result(root):
    import tomllib
    series, shunt, _ = sizing.read_result(root / "doc" / "sizing.toml")
    cells = {cell["name"]: cell for cell in
             tomllib.loads((root / "drosh" / "cells.toml").read_text())["cell"]}
    for name, candidate in (("sw_tg", series), ("sw_q3", shunt)):
        cell = cells[name]
        assert (cell["nfet"]["w"], cell["nfet"]["l"], cell["nfet"]["fingers"]) == \
            (candidate.w, candidate.l, candidate.nfet_fingers)
        assert (cell["pfet"]["w"], cell["pfet"]["l"], cell["pfet"]["fingers"]) == \
            (candidate.w, candidate.pfet_l, candidate.pfet_fingers)
