# ------------------------------------------------------------------------------
# tests/test_bad_parameters.py      Parameter files a new user might write
# ------------------------------------------------------------------------------

import tomllib

import pytest

from drosh import build
from drosh.draw import GridError
from drosh.kit import DEVICES, MIM, Kit, KitError
from drosh.cells.switch import SwitchCell


def _run(cases, tmp_path, case, capsys):
    out = tmp_path / "out"
    status = build.main([str(cases / case), "--out", str(out)])
    error = capsys.readouterr().err
    return status, error


def _files(folder):
    return sorted(path for path in folder.rglob("*") if path.is_file())


# ------------------------------------------------------------------------------
# One line naming the cell and the parameter, and no file
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, cell, parameter", [
    ("nan_width.toml",    "nfet_nan",   "finger width"),
    ("inf_length.toml",   "switch_inf", "nfet gate length"),
    ("nan_ring.toml",     "island_nan", "ring width"),
    ("many_fingers.toml", "nfet_wide",  "finger count"),
    ("wide_finger.toml",  "pfet_long",  "finger width"),
    ("latchup_pair.toml", "pair_wide",  "nfet finger width"),
    ("latchup_switch.toml", "switch_wide", "nfet finger width"),
    ("same_name.toml",    "twin",       "cell name"),
    ("name_space.toml",   "nfet a",     "cell name"),
    ("name_slash.toml",   "sub/nfet_a", "cell name"),
    ("name_escape.toml",  "../../escape", "cell name"),
    ("unknown_key.toml",  "nfet_a",     "unknown parameter 'width'"),
])
def test_bad_parameter_stops_with_one_line(cases, tmp_path, capsys, case, cell, parameter):
    status, error = _run(cases, tmp_path, case, capsys)
    assert status == 1
    assert error.count("\n") == 1 and error.startswith("drosh.build: ")
    assert cell in error and parameter in error
    assert _files(tmp_path) == []


def test_later_cell_failing_writes_nothing(cases, tmp_path, capsys, monkeypatch):
    def broken(self, canvas):
        raise GridError("1.0025 um is off the 0.005 um grid")

    monkeypatch.setattr(SwitchCell, "draw", broken)
    status, error = _run(cases, tmp_path, "later_cell.toml", capsys)
    assert status == 1
    assert "switch_second" in error
    assert _files(tmp_path) == []


def test_later_cell_builds_without_the_fault(cases, tmp_path, capsys):
    status, _ = _run(cases, tmp_path, "later_cell.toml", capsys)
    assert status == 0
    assert len(_files(tmp_path)) == 4


def test_unknown_cell_selected(cases, tmp_path, capsys):
    out = tmp_path / "out"
    assert build.main([str(cases / "later_cell.toml"), "--out", str(out), "--cell", "absent"]) == 1
    assert "absent" in capsys.readouterr().err
    assert _files(tmp_path) == []


@pytest.mark.parametrize("first, second", [("drosh/cells.toml", "tests/cases/same_name_later_file.toml"),
                                           ("tests/cases/same_name_later_file.toml", "drosh/cells.toml")])
def test_same_name_in_two_files(root, tmp_path, capsys, first, second):
    out = tmp_path / "out"
    status = build.main([str(root / first), str(root / second), "--out", str(out)])
    error = capsys.readouterr().err
    assert status == 1
    assert error == f"drosh.build: sw_tg: cell name given twice, in {root / first} and in {root / second}\n"
    assert _files(tmp_path) == []


def test_same_name_in_one_file(cases, tmp_path, capsys):
    status, error = _run(cases, tmp_path, "same_name.toml", capsys)
    assert status == 1
    assert error == f"drosh.build: twin: cell name given twice, in {cases / 'same_name.toml'}\n"


def test_same_name_in_another_case(cases, tmp_path, capsys):
    status, error = _run(cases, tmp_path, "same_name_case.toml", capsys)
    assert status == 1
    assert error == f"drosh.build: twin and TWIN: cell name given twice, in {cases / 'same_name_case.toml'}\n"
    assert _files(tmp_path) == []


def test_two_files_build_together(root, tmp_path):
    written = build.build([root / "drosh" / "cells.toml", root / "tests" / "cases" / "draw_survivors.toml"],
                          tmp_path)
    tables = [cell for path in (root / "drosh" / "cells.toml", root / "tests" / "cases" / "draw_survivors.toml")
              for cell in tomllib.loads(path.read_text())["cell"]]

    # A cmos cell's SPICE comes from its xschem schematic, so the build writes its GDS alone.
    cmos = sum(cell["kind"] == "cmos" for cell in tables)
    assert cmos == 3
    assert len(written) == 2 * len(tables) - cmos


# ------------------------------------------------------------------------------
# One line naming the file, and the cell where there is one
# ------------------------------------------------------------------------------

def test_file_not_utf8(cases, tmp_path, capsys):
    path = cases / "not_utf8.toml"
    with pytest.raises(build.BuildError, match="is not UTF-8 text: byte 0xb5 at offset 39"):
        build.build(path, tmp_path / "out")
    status, error = _run(cases, tmp_path, "not_utf8.toml", capsys)
    assert status == 1
    assert error.count("\n") == 1 and error.startswith(f"drosh.build: parameter file {path} ")
    assert _files(tmp_path) == []


@pytest.mark.parametrize("case, cell, message", [
    ("name_kit_model.toml",  "sky130_fd_pr__nfet_g5v0d10v5", "starts with sky130_"),
    ("name_kit_prefix.toml", "SKY130_chopper",               "starts with sky130_"),
    ("name_kit_subckt.toml", "short",                        "is a model or subcircuit of the kit"),
    ("name_kit_diode.toml",  "Ndiode",                       "is a model or subcircuit of the kit"),
])
def test_kit_name_refused(cases, tmp_path, capsys, case, cell, message):
    status, error = _run(cases, tmp_path, case, capsys)
    assert status == 1
    assert error.count("\n") == 1
    assert error.startswith(f"drosh.build: {cell}: cell name in {cases / case} {message}")
    assert _files(tmp_path) == []


def test_name_near_the_kit_prefix_builds(cases, tmp_path, capsys):
    status, _ = _run(cases, tmp_path, "name_near_kit.toml", capsys)
    assert status == 0
    assert [path.name for path in _files(tmp_path)] == ["sky130.gds", "sky130.spice"]


def test_kit_library_names():
    names = Kit.find("sky130A").spice_names
    assert {*DEVICES.values(), MIM, "short", "ndiode"} <= names
    assert "sw_tg" not in names


def test_kit_without_spice_library_fails(tmp_path):
    with pytest.raises(KitError, match="holds no SPICE models"):
        Kit("sky130A", tmp_path).spice_names


# ------------------------------------------------------------------------------
# N-tap rings whose n-well Magic's nwell.4 check would find untapped
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, cell, side, bound", [
    ("ntap_well.toml",        "ntap_wide",   "633.175", "408.815"),
    ("ntap_well_square.toml", "ntap_square", "1000",    "413.425"),
])
def test_ntap_ring_too_wide_stops_with_one_line(cases, tmp_path, capsys, case, cell, side, bound):
    status, error = _run(cases, tmp_path, case, capsys)
    assert status == 1
    assert error.count("\n") == 1 and error.startswith("drosh.build: ")
    assert f"{cell}: inner side = {side} um is above the maximum of {bound} um" in error
    assert "nwell.4" in error
    assert _files(tmp_path) == []


def test_ntap_ring_at_the_bound_builds(cases, tmp_path, capsys):
    status, _ = _run(cases, tmp_path, "ntap_well_bound.toml", capsys)
    assert status == 0
    assert len(_files(tmp_path)) == 4


@pytest.mark.parametrize("width, inner, message", [
    (5.0,  [1000.0, 408.72], "inner side = 408.72 um is above the maximum of 408.715 um"),
    (0.29, [413.43, 1000.0], "inner side = 413.43 um is above the maximum of 413.425 um"),
])
def test_ntap_ring_one_step_past_the_bound_stops(run_case, width, inner, message):
    status, error, out = run_case({"kit": "sky130A", "cell": [
        {"name": "ntap_past", "kind": "guard_ring", "tap": "ntap", "net": "SUB",
         "width": width, "inner": inner}]})
    assert status == 1
    assert f"ntap_past: {message}" in error
    assert not out.exists()


@pytest.mark.parametrize("cell", [
    {"kind": "guard_ring", "tap": "ptap", "net": "VSS", "width": 5.0},
    {"kind": "dnw_island", "width": 5.0},
    {"kind": "dnw_island"},
])
def test_ptap_rings_and_islands_keep_the_greatest_inner_side(run_case, cell):
    # A p-tap ring draws no n-well, and an island's is a ring close to its n-taps:
    # both pass sign-off DRC at 1000 x 1000 um.
    status, error, _ = run_case({"kit": "sky130A", "cell": [
        {"name": "wide", **cell, "inner": [1000.0, 1000.0]}]})
    assert status == 0, error
