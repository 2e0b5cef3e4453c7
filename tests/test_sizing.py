# ------------------------------------------------------------------------------
# tests/test_sizing.py      Candidate choice of the switch sizing
# ------------------------------------------------------------------------------

import pytest

from drosh.analysis import sizing
from drosh.bench import SimulationError
from drosh.analysis.sizing import Candidate, Figure, SizingError, Trial, choose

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
    ("limits_no_vddd.toml", "params.vddd"),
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
    assert sizing.read_result(path) == (NARROW, shunt, pytest.approx(0.99e-15, rel=1e-6, abs=0))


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


# ------------------------------------------------------------------------------
# Leakage figures from bench output
# ------------------------------------------------------------------------------

POINTS = sizing.leakage_points()
HOT    = [sizing.Corner("sf_3V_125C", "sf", 3.0, 125, 1.62)]
NAMES  = [f"{kind}_{name}_{position}_pa" for position in ("boot", "fixed")
          for kind, name in (("leak", "closed"), ("leak", "open"), ("channel", "q1"),
                             ("channel", "q2"), ("channel", "q3"))]


def _printed(**peaks):
    """Bench output of 1 pA everywhere, with value v at step k for name=(k, v)."""
    values = {name: [1.0] * len(POINTS) for name in NAMES}
    values["leak_ref_v"] = [ref for ref, _ in POINTS]
    values["leak_in_v"] = [level for _, level in POINTS]
    for name, pairs in peaks.items():
        for step, value in pairs:
            values[name][step] = value
    return values


def _leakage(monkeypatch, values):
    monkeypatch.setattr(sizing, "_run", lambda deck, cells, corner: values)
    found = sizing.leakage(None, FakeCell(), FakeCell(), HOT)
    return {figure.row: figure for figure in found}


class FakeCell:
    def spice(self, kit, name):
        return f".subckt {name} A B GN GP PW NW VSS\n.ends {name}"


TOP_STEP    = POINTS.index((2.99, 3.0))
BOTTOM_STEP = POINTS.index((0.01, 0.0))


@pytest.mark.parametrize("first, second", [(40.0, 45.0), (45.0, 40.0)])
def test_worst_point_in_both_orders(monkeypatch, first, second):
    rows = _leakage(monkeypatch, _printed(leak_closed_fixed_pa=[(BOTTOM_STEP, first)],
                                          leak_open_fixed_pa=[(TOP_STEP, second)]))
    worst = rows["leakage_fixed"]
    assert worst.value == max(first, second)
    assert worst.corner.endswith("REF 2.99 IN 3.00" if second > first else "REF 0.01 IN 0.00")
    assert rows["leakage_fixed_low"].value == first
    assert rows["leakage_fixed_high"].value == second
    assert rows["leakage"].value == 1.0


@pytest.mark.parametrize("position, value, met", [
    ("boot", 14.99, True), ("boot", 15.01, False), ("fixed", 6.99, True), ("fixed", 7.01, False)])
def test_off_switch_budget_by_position(monkeypatch, position, value, met):
    rows = _leakage(monkeypatch, _printed(**{f"channel_q3_{position}_pa": [(5, value)]}))
    assert rows[f"shunt_off_{position}"].value == value
    assert rows[f"shunt_off_{position}"].met is met
    assert rows[f"series_off_{position}"].value == 1.0


@pytest.mark.parametrize("first, second", [(3.0, 8.0), (8.0, 3.0)])
def test_series_budget_takes_the_worse_of_q1_and_q2(monkeypatch, first, second):
    rows = _leakage(monkeypatch, _printed(channel_q1_fixed_pa=[(7, first)],
                                          channel_q2_fixed_pa=[(9, second)]))
    assert rows["series_off_fixed"].value == 8.0 and not rows["series_off_fixed"].met


def test_other_points_than_expected_fail(monkeypatch):
    values = _printed()
    values["leak_in_v"][TOP_STEP] = 2.98
    with pytest.raises(SimulationError, match="other points"):
        _leakage(monkeypatch, values)


def test_missing_figure_fails(monkeypatch):
    values = _printed()
    del values["channel_q2_boot_pa"]
    with pytest.raises(SimulationError, match="printed no channel_q2_boot_pa"):
        _leakage(monkeypatch, values)


# ------------------------------------------------------------------------------
# One MIM unit on VDDD
# ------------------------------------------------------------------------------

def test_unit_residual_against_hand_value():
    corners = [sizing.Corner("tt", "tt", 3.3, 27, 1.8), sizing.Corner("ss_hot", "ss", 3.0, 125, 1.62)]
    charges = {(3.0, 0.0, "tt", "boot", -0.4, 3.3): -5e-15,
               (3.0, 0.0, "ss_hot", "fixed", -0.6, 5.5): -2e-15}
    found = sizing.unit_residuals(charges, corners, unit=2.5e-15)
    assert found[(3.0, 0.0, "tt", "boot", -0.4, 3.3)] == pytest.approx(-5e-15 + 4.5e-15, rel=1e-6, abs=0)
    assert found[(3.0, 0.0, "ss_hot", "fixed", -0.6, 5.5)] == pytest.approx(-2e-15 + 4.05e-15, rel=1e-6, abs=0)


def test_unit_residual_of_unknown_corner_fails():
    with pytest.raises(SizingError, match="no VDDD for corner nokit_hot"):
        sizing.unit_residuals({(3.0, 0.0, "nokit_hot", "boot", -0.4, 3.3): -1e-15},
                              [sizing.Corner("tt", "tt", 3.3, 27, 1.8)])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_check_of_a_missing_result_fails(tmp_path, capsys):
    assert sizing.main(["--check", str(tmp_path / "absent.toml")]) == 1
    assert "cannot read the sizing result" in capsys.readouterr().err


def test_garbled_vpos_fails():
    with pytest.raises(SystemExit):
        sizing.main(["--check", "doc/sizing.toml", "--vpos", "high"])


def test_pfet_gates_at_vdda():
    assert ".param vneg=-0.3 vpos={vdd}" in sizing.leakage_deck(vneg=-0.3, vpos=None)


# ------------------------------------------------------------------------------
# Turn-off charge at every rail end
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("high, low", [(-0.2e-15, -0.9e-15), (-0.9e-15, -0.2e-15)])
def test_charge_at_every_pair_of_rails(monkeypatch, high, low):
    calls = []

    def fake(cell, name, process, temp, supplies, vneg, wells, vpos):
        calls.append((process, wells, vneg, vpos))
        worst = high if vpos == 5.5 else low
        return {(3.0, 0.0): worst, (5.5, 3.0): worst - 1e-15}

    monkeypatch.setattr(sizing.injection, "charge", fake)
    found, charges = sizing.dominance(None, FakeCell(), HOT)
    assert sorted({call[2:] for call in calls}) == sorted(sizing.RAILS) and len(calls) == 8
    trial = Trial(WIDE, found)
    worst = trial.worst("q3_charge")
    assert worst.value == pytest.approx(max(high, low) * 1e15)
    assert worst.corner.endswith("VPOS 5.5" if high > low else "VPOS 3.3")
    assert (3.0, 0.0, "sf_3V_125C", "fixed", -0.6, 5.5) in charges
    assert trial.meets(["q3_charge"])
