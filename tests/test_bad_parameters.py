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


def _one_line(error, path, cell):
    """The build's one error line: the file first, then the cell, then the message."""
    assert error.count("\n") == 1, error
    assert error.startswith(f"drosh.build: {path}: "), error
    assert str(path) not in error[len(f"drosh.build: {path}: "):], error
    assert cell in error[len(f"drosh.build: {path}: "):], error


# ------------------------------------------------------------------------------
# One line naming the file, the cell and the parameter, and no file written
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
    _one_line(error, cases / case, cell)
    assert parameter in error
    assert _files(tmp_path) == []


# A bad value at every raise path: the build's own checks, the primitives', the
# kit's, and a cell's drawing, each with the file and the cell in front.
NFET = 'name = "nfet_a"\nkind = "transistor"\ndevice = "nfet"\nw = 2.0\nl = 0.5\nfingers = 2\n'


@pytest.mark.parametrize("text, cell, message", [
    ('name = "i1"\nkind = "dnw_island"\nwidth = 5.0\nnfet = {w = 23.985, l = 0.5, fingers = 2}\n',
     "i1", "i1: nfet finger width = 23.985 um is above the maximum of 23.98 um"),
    ('name = "c1"\n', "c1", "c1: missing parameter kind"),
    ('name = "c1"\nkind = "inductor"\n', "c1", "c1: unknown cell kind 'inductor'"),
    ('name = "c1"\nkind = "resistor"\n', "c1", "c1: missing parameter length"),
    ('name = "c1"\nkind = "resistor"\nsegments = 65\nlength = 10.0\n', "c1",
     "c1: segment count = 65 is above the maximum of 64"),
    ('name = "c1"\nkind = ["transistor"]\n', "c1", "c1: unknown cell kind ['transistor']"),
    ('name = "c1"\nkind = "transistor"\ndevice = ["nfet"]\nw = 2.0\nl = 0.5\n', "c1",
     "c1: transistor kind must be one of nfet, pfet"),
    ('name = "c1"\nkind = "transistor"\ndevice = "nfet"\nw = 2.0025\nl = 0.5\n', "c1",
     "c1: finger width = 2.0025 um is off the 0.005 um grid"),
    ('name = "c1"\nkind = "switch"\nnfet = 2.0\npfet = 2.0\n', "c1",
     "c1: nfet must be a table of w, l and fingers"),
    ('name = "c1"\nkind = "mim_array"\nw = 2.0\nl = 2.0\ncounts = [1, 3]\n', "c1",
     "c1: unit counts 1 and 3 are odd"),
    ('name = "c1"\nkind = "guard_ring"\ntap = "ptap"\n', "c1",
     "c1: a guard ring takes inner or around, one of them"),
    (NFET + '[[cell]]\nname = "c1"\nkind = "guard_ring"\ntap = "ptap"\n'
     'around = "nfet_a"\nnet = "VSS"\n', "c1", "c1: nfet_a taps the substrate on B"),
    (NFET + '[[cell]]\nname = "c1"\nkind = "shielded_route"\non = "nfet_a"\n'
     'net = "D"\nshield = "B"\nlayer = ["met3"]\npath = [[0.0, 0.0], [0.0, 10.0]]\n', "c1",
     "c1: route layer must be one of met3, met2"),
    (NFET + '[[cell]]\nname = "c1"\nkind = "shielded_route"\non = "nfet_a"\n'
     'net = "D"\nshield = "B"\npath = [[0.0, 0.0], [0.0, -10.0]]\n', "c1",
     "c1: the route's shield plate comes closer than 0.14 um to other met2 of nfet_a"),
    ('name = "c1"\nkind = "cmos"\nports = ["A", "Y", "VDD", "VSS"]\nnfets = []\npfets = []\n'
     '[[cell]]\nname = "c2"\nkind = "guard_ring"\ntap = "ptap"\naround = "c1"\n', "c1",
     "c1: the cell needs at least one"),
    ('kind = "transistor"\n', "[[cell]] 1", "[[cell]] 1: missing parameter name"),
    ('name = "sky130_fd_pr__nfet_01v8"\nkind = "transistor"\n', "sky130_fd_pr__nfet_01v8",
     "sky130_fd_pr__nfet_01v8: cell name starts with sky130_"),
    ('name = "nfet a"\nkind = "transistor"\n', "'nfet a'", "cell name 'nfet a' must start"),
])
def test_every_raise_path_names_file_and_cell(tmp_path, capsys, text, cell, message):
    path = tmp_path / "bad.toml"
    path.write_text('kit = "sky130A"\n[[cell]]\n' + text)
    out = tmp_path / "out"
    status = build.main([str(path), "--out", str(out)])
    error = capsys.readouterr().err
    assert status == 1
    _one_line(error, path, cell)
    assert message in error
    assert not out.exists()


def test_cmos_cell_is_not_placed(root, tmp_path, capsys):
    lines = (root / "drosh" / "cells.toml").read_text().splitlines()
    path = tmp_path / "cmos.toml"
    path.write_text("\n".join(lines) + '\n[[cell]]\nname = "ring_ls"\nkind = "guard_ring"\n'
                    'tap = "ptap"\nnet = "VSS"\naround = "level_shifter"\n')
    out = tmp_path / "out"
    status = build.main([str(path), "--out", str(out)])
    error = capsys.readouterr().err
    assert status == 1
    _one_line(error, path, "ring_ls")
    assert "around = 'level_shifter' is a cmos cell" in error
    assert not out.exists()


def test_cell_that_is_no_table(tmp_path, capsys):
    path = tmp_path / "bad.toml"
    path.write_text('kit = "sky130A"\ncell = [1]\n')
    status = build.main([str(path), "--out", str(tmp_path / "out")])
    error = capsys.readouterr().err
    assert status == 1
    _one_line(error, path, "[[cell]] 1")
    assert _files(tmp_path) == [path]


def test_later_cell_failing_writes_nothing(cases, tmp_path, capsys, monkeypatch):
    def broken(self, canvas):
        raise GridError("1.0025 um is off the 0.005 um grid")

    monkeypatch.setattr(SwitchCell, "draw", broken)
    status, error = _run(cases, tmp_path, "later_cell.toml", capsys)
    assert status == 1
    _one_line(error, cases / "later_cell.toml", "switch_second")
    assert error.endswith("switch_second: 1.0025 um is off the 0.005 um grid\n")
    assert _files(tmp_path) == []


def test_later_cell_builds_without_the_fault(cases, tmp_path, capsys):
    status, _ = _run(cases, tmp_path, "later_cell.toml", capsys)
    assert status == 0
    assert len(_files(tmp_path)) == 4


def test_unknown_cell_selected(cases, tmp_path, capsys):
    out = tmp_path / "out"
    assert build.main([str(cases / "later_cell.toml"), "--out", str(out), "--cell", "absent"]) == 1
    assert capsys.readouterr().err == (f"drosh.build: absent: no such cell in "
                                       f"{cases / 'later_cell.toml'}\n")
    assert _files(tmp_path) == []


@pytest.mark.parametrize("first, second", [("drosh/cells.toml", "tests/cases/same_name_later_file.toml"),
                                           ("tests/cases/same_name_later_file.toml", "drosh/cells.toml")])
def test_same_name_in_two_files(root, tmp_path, capsys, first, second):
    out = tmp_path / "out"
    status = build.main([str(root / first), str(root / second), "--out", str(out)])
    error = capsys.readouterr().err
    assert status == 1
    assert error == (f"drosh.build: {root / second}: sw_tg: cell name given twice, "
                     f"first in {root / first}\n")
    assert _files(tmp_path) == []


def test_same_name_in_one_file(cases, tmp_path, capsys):
    status, error = _run(cases, tmp_path, "same_name.toml", capsys)
    assert status == 1
    assert error == (f"drosh.build: {cases / 'same_name.toml'}: twin: "
                     "cell name given twice in this file\n")
    assert _files(tmp_path) == []


def test_same_name_in_another_case(cases, tmp_path, capsys):
    status, error = _run(cases, tmp_path, "same_name_case.toml", capsys)
    assert status == 1
    assert error == (f"drosh.build: {cases / 'same_name_case.toml'}: twin and TWIN: "
                     "cell name given twice in this file\n")
    assert _files(tmp_path) == []


def test_two_files_build_together(root, tmp_path):
    written = build.build([root / "drosh" / "cells.toml", root / "tests" / "cases" / "draw_survivors.toml"],
                          tmp_path)
    tables = [cell for path in (root / "drosh" / "cells.toml", root / "tests" / "cases" / "draw_survivors.toml")
              for cell in tomllib.loads(path.read_text())["cell"]]

    # A cmos cell's SPICE comes from its xschem schematic, so the build writes its GDS alone.
    cmos = sum(cell["kind"] == "cmos" for cell in tables)
    assert cmos == 4
    assert len(written) == 2 * len(tables) - cmos


# ------------------------------------------------------------------------------
# Errors of the file itself: one line naming the file, which holds no cell to name
# ------------------------------------------------------------------------------

def test_file_not_utf8(cases, tmp_path, capsys):
    path = cases / "not_utf8.toml"
    with pytest.raises(build.BuildError, match="is not UTF-8 text: byte 0xb5 at offset 39"):
        build.build(path, tmp_path / "out")
    status, error = _run(cases, tmp_path, "not_utf8.toml", capsys)
    assert status == 1
    assert error.count("\n") == 1 and error.startswith(f"drosh.build: parameter file {path} ")
    assert _files(tmp_path) == []


@pytest.mark.parametrize("case, start", [
    ("nokit.toml",   "drosh.build: {path}: kit 'nokit' is not supported"),
    ("garbled.toml", "drosh.build: parameter file {path} cannot be read"),
    ("no_cells.toml", "drosh.build: parameter file {path} needs a kit and at least one [[cell]]"),
    ("absent.toml",  "drosh.build: parameter file {path} not found"),
])
def test_file_error_names_the_file(cases, tmp_path, capsys, case, start):
    status, error = _run(cases, tmp_path, case, capsys)
    assert status == 1
    assert error.count("\n") == 1 and error.startswith(start.format(path=cases / case))
    assert error.count(str(cases / case)) == 1
    assert _files(tmp_path) == []


# ------------------------------------------------------------------------------
# Cell names refused
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("case, cell, message", [
    ("name_kit_model.toml",  "sky130_fd_pr__nfet_g5v0d10v5", "starts with sky130_"),
    ("name_kit_prefix.toml", "SKY130_chopper",               "starts with sky130_"),
    ("name_kit_subckt.toml", "short",                        "is a model or subcircuit of the kit"),
    ("name_kit_diode.toml",  "Ndiode",                       "is a model or subcircuit of the kit"),
])
def test_kit_name_refused(cases, tmp_path, capsys, case, cell, message):
    status, error = _run(cases, tmp_path, case, capsys)
    assert status == 1
    _one_line(error, cases / case, cell)
    assert error.startswith(f"drosh.build: {cases / case}: {cell}: cell name {message}")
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
