# ------------------------------------------------------------------------------
# tests/test_layout_rules.py      Guard rings, islands and shielded nets in GDS
# ------------------------------------------------------------------------------

import shutil
import subprocess
import sys
import tomllib

from pathlib import Path

import klayout.db as kdb
import pytest

from drosh import build, layout_rules
from drosh.draw import Box, Canvas
from drosh.kit import LAYERS

RULES = "layout_rules"


def _run(config, capsys):
    status = layout_rules.main([str(config)])
    out = capsys.readouterr()
    return status, out.out, out.err


# ------------------------------------------------------------------------------
# Drawn islands
# ------------------------------------------------------------------------------

def _ring(canvas, key, inner, width, gap=0.0):
    """Closed ring, or one whose right side stops `gap` short of the top."""
    outer = inner.grow(width)
    canvas.rect(key, outer.x1, outer.y1, outer.x2, inner.y1)
    canvas.rect(key, outer.x1, inner.y2, outer.x2, outer.y2)
    canvas.rect(key, outer.x1, inner.y1, inner.x1, inner.y2)
    canvas.rect(key, inner.x2, inner.y1, outer.x2, inner.y2 - gap)
    return outer


def _island(path, ptap=True, ptap_gap=0.0, ntap_gap=0.0, stray=False):
    canvas = Canvas("island")
    width, implant = 0.29, 0.125
    inner = Box(0, 0, 2, 2)
    canvas.rect("diff", 0.5, 0.5, 1.5, 1.5)
    canvas.rect("nsdm", 0.375, 0.375, 1.625, 1.625)
    if ptap:
        _ring(canvas, "tap", inner, width, ptap_gap)
        canvas.ring("psdm", inner.grow(-implant), width + 2 * implant)
    if stray:
        canvas.rect("diff", -0.8, 0.5, -0.5, 1.5)
    ptap_outer = inner.grow(width)
    ntap_inner = ptap_outer.grow(0.76)
    _ring(canvas, "tap", ntap_inner, width, ntap_gap)
    canvas.ring("nsdm", ntap_inner.grow(-implant), width + 2 * implant)
    canvas.ring("nwell", ntap_inner.grow(-0.18), width + 0.36)
    canvas.box("dnwell", ptap_outer.grow(0.13 + 1.03))
    canvas.write(path)


def test_closed_island_passes(cases, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    _island(tmp_path / "island.gds")
    status, out, _ = _run(cases / RULES / "island.toml", capsys)
    assert status == 0
    assert out.strip() == "island: clean, 1 deep n-well island, 2 tap rings, no sensitive net"


@pytest.mark.parametrize("change, ring", [
    ({"ptap_gap": 0.005}, "p-tap ring open"),
    ({"ntap_gap": 0.005}, "n-tap ring open"),
    ({"ptap": False}, "p-tap ring open"),
    ({"stray": True}, "p-tap ring open: diffusion at (-0.800, 0.500; -0.500, 1.500) um"),
])
def test_open_island_fails(cases, tmp_path, monkeypatch, capsys, change, ring):
    monkeypatch.chdir(tmp_path)
    _island(tmp_path / "island.gds", **change)
    status, out, _ = _run(cases / RULES / "island.toml", capsys)
    assert status == 1
    lines = [line for line in out.splitlines() if "island not closed" in line]
    assert lines and all("cell island" in line and " um" in line for line in lines)
    assert any(ring in line for line in lines)


# ------------------------------------------------------------------------------
# Drawn shielded route
# ------------------------------------------------------------------------------

def _route(path, top="route", below=(1.14, 10.0), beside=(0.0, 10.0), spacing=0.3,
           shield="B", signal=True, pieces=None):
    """Metal3 signal D from a metal2 pad in a child cell, shielded by net B.

    The pad's window, grown by the metal2 spacing, ends at x = 1.14 um.
    """
    layout = kdb.Layout()
    pad = Canvas("pad", layout)
    pad.rect("met2", 0, 0, 1, 1)
    pad.label("met2", "D", Box(0.4, 0.4, 0.6, 0.6))

    canvas = Canvas(top, layout)
    canvas.cell.insert(kdb.CellInstArray(pad.cell.cell_index(), kdb.Trans()))
    if signal:
        canvas.rect("via2", 0.4, 0.4, 0.6, 0.6)
        canvas.rect("met3", 0.2, 0.25, 10.0, 0.75)

    # shield below on metal2
    canvas.rect("met2", below[0], 0.0, below[1], 1.0)
    canvas.label("met2", shield, Box(5.0, 0.4, 5.2, 0.6))

    # shields beside on metal3
    low = canvas.rect("met3", beside[0], -0.35, beside[1], -0.05)
    canvas.label("met3", shield, low)
    for x1, x2, y1, y2 in pieces or [(beside[0], beside[1], 0.75 + spacing, 1.05 + spacing)]:
        canvas.label("met3", shield, canvas.rect("met3", x1, y1, x2, y2))
    if shield != "B":
        canvas.label("met1", "B", canvas.rect("met1", 20, 0, 21, 1))
    canvas.write(path)


def test_shielded_route_passes(cases, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    _route(tmp_path / "route.gds")
    status, out, err = _run(cases / RULES / "route.toml", capsys)
    assert status == 0, out + err
    assert out.strip() == ("route: clean, 0 deep n-well islands, 0 tap rings, net D on met3 "
                           "with gap 0.6 um (default gap, twice the met3 spacing)")


@pytest.mark.parametrize("change, side", [
    ({"below": (1.14, 9.995)}, "below, (9.995, 0.250; 10.000, 0.750) um"),
    ({"below": (1.145, 10.0)}, "below, (1.140, 0.250; 1.145, 0.750) um"),
    ({"pieces": [(0.0, 9.995, 1.05, 1.35)]}, "beside, side from (9.995, 0.750) to (10.000, 0.750) um"),
    ({"spacing": 0.605}, "within 0.6 um (default gap, twice the met3 spacing)"),
    ({"shield": "C"}, "below"),
])
def test_unshielded_route_fails(cases, tmp_path, monkeypatch, capsys, change, side):
    monkeypatch.chdir(tmp_path)
    _route(tmp_path / "route.gds", **change)
    status, out, _ = _run(cases / RULES / "route.toml", capsys)
    assert status == 1
    lines = [line for line in out.splitlines() if "not shielded" in line]
    assert lines and all(line.startswith("not shielded: cell route, net D, met3, ")
                         for line in lines)
    assert any(side in line for line in lines), out


def test_shield_at_exactly_the_gap_passes(cases, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    _route(tmp_path / "route.gds", spacing=0.6)
    assert _run(cases / RULES / "route.toml", capsys)[0] == 0


def _move_labels(path, name, point):
    """Every label `name` of the route moved onto a point with no metal."""
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell("route")
    for key in ("met2_label", "met3_label"):
        for shape in cell.shapes(layout.layer(*LAYERS[key])).each():
            if shape.is_text() and shape.text.string == name:
                shape.text = kdb.Text(name, kdb.Trans(point))
    layout.write(str(path))


# A shield whose labels have lost their metal, as after a cut through the
# ring under its label, is a fault of the layout and not of the input.
def test_shield_label_off_metal_fails(cases, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    _route(tmp_path / "route.gds")
    _move_labels(tmp_path / "route.gds", "B", kdb.Point(30000, 30000))
    status, out, err = _run(cases / RULES / "route.toml", capsys)
    assert status == 1, out + err
    assert "label off metal: cell route, label B on met3 at (30.000, 30.000) um lies on no met3" \
        in out
    assert "not shielded: cell route, net D, met3, below" in out


@pytest.mark.parametrize("config, status", [("route_gap.toml", 0), ("route_gap_short.toml", 1)])
def test_gap_of_the_entry(cases, tmp_path, monkeypatch, capsys, config, status):
    monkeypatch.chdir(tmp_path)
    _route(tmp_path / "route.gds")
    result, out, _ = _run(cases / RULES / config, capsys)
    assert result == status
    assert "gap of the entry" in out


def test_wire_end_past_the_width_fails(cases, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    _route(tmp_path / "route.gds")
    status, out, _ = _run(cases / RULES / "route_narrow.toml", capsys)
    assert status == 1
    assert "beside, side from (10.000, 0.250) to (10.000, 0.750) um" in out


# Two shield pieces at unequal spacings, drawn in both orders, overlap in
# their reach along the side or leave one grid step between them.
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("start, status", [(6.0, 0), (6.005, 1)])
def test_shield_in_two_pieces(cases, tmp_path, monkeypatch, capsys, order, start, status):
    monkeypatch.chdir(tmp_path)
    pieces = [(0.0, 6.0, 1.05, 1.15), (start, 10.0, 1.3, 1.6)][::order]
    _route(tmp_path / "route.gds", pieces=pieces)
    result, out, _ = _run(cases / RULES / "route.toml", capsys)
    assert result == status, out
    if status:
        assert "beside, side from (6.000, 0.750) to (6.005, 0.750) um" in out


def _bend(path, inner="turns"):
    """Metal3 signal D up and then right, its shields beside and a plate below.

    The inner shield turns the corner, stops one grid step short of it on
    both arms, or stops at the corner square's edge on one arm only.
    """
    layout = kdb.Layout()
    canvas = Canvas("bend", layout)
    canvas.rect("met3", 0.0, 0.0, 0.5, 10.5)
    canvas.rect("met3", 0.0, 10.0, 10.0, 10.5)
    canvas.label("met3", "D", Box(0.1, 5.0, 0.4, 5.3))
    canvas.rect("met2", -1.0, -0.5, 1.5, 11.5)
    canvas.rect("met2", -1.0, 9.0, 10.0, 11.5)

    # outer shield round the corner
    canvas.label("met3", "B", canvas.rect("met3", -0.6, 0.0, -0.3, 11.1))
    canvas.rect("met3", -0.6, 10.8, 10.0, 11.1)

    # inner shield
    stop = {"turns": 0.0, "short": 0.005, "one_arm": 0.0}[inner]
    canvas.label("met3", "B", canvas.rect("met3", 0.8, 0.0, 1.1, 9.7 - stop))
    if inner == "turns":
        canvas.rect("met3", 0.8, 9.4, 10.0, 9.7)
    elif inner == "short":
        canvas.label("met3", "B", canvas.rect("met3", 1.1 + stop, 9.4, 10.0, 9.7))
    else:
        canvas.label("met3", "B", canvas.rect("met3", 1.4, 9.4, 10.0, 9.7))
    canvas.label("met2", "B", Box(-0.9, 5.0, -0.7, 5.2))
    canvas.write(path)


@pytest.mark.parametrize("inner, status", [("turns", 0), ("short", 1), ("one_arm", 1)])
def test_inner_corner_of_a_bend(cases, tmp_path, monkeypatch, capsys, inner, status):
    monkeypatch.chdir(tmp_path)
    _bend(tmp_path / "bend.gds", inner)
    result, out, err = _run(cases / RULES / "bend.toml", capsys)
    assert result == status, out + err
    if status:
        assert "beside" in out


def _landing(path, plate=1.3, shield=1.3):
    """Metal3 signal D drawn from a metal3 pad of D in a child cell.

    The pad, grown by the metal3 spacing, ends at x = 1.3 um, and the plate
    and shields start at `plate` and `shield`.
    """
    layout = kdb.Layout()
    pad = Canvas("pad", layout)
    pad.label("met3", "D", pad.rect("met3", 0, 0, 1, 1))

    canvas = Canvas("route", layout)
    canvas.cell.insert(kdb.CellInstArray(pad.cell.cell_index(), kdb.Trans()))
    canvas.rect("met3", 0.5, 0.25, 10.0, 0.75)
    canvas.label("met2", "B", canvas.rect("met2", plate, 0.0, 10.0, 1.0))
    canvas.label("met3", "B", canvas.rect("met3", shield, -0.35, 10.0, -0.05))
    canvas.label("met3", "B", canvas.rect("met3", shield, 1.05, 10.0, 1.35))
    canvas.write(path)


@pytest.mark.parametrize("change, side", [
    ({}, None),
    ({"plate": 1.305}, "below, (1.300, 0.250; 1.305, 0.750) um"),
    ({"shield": 1.305}, "beside, side from (1.300, 0.250) to (1.305, 0.250) um"),
])
def test_wire_from_the_port_metal(cases, tmp_path, monkeypatch, capsys, change, side):
    monkeypatch.chdir(tmp_path)
    _landing(tmp_path / "route.gds", **change)
    status, out, err = _run(cases / RULES / "route.toml", capsys)
    assert status == (1 if side else 0), out + err
    if side:
        assert side in out


# ------------------------------------------------------------------------------
# Drawn guard rings
# ------------------------------------------------------------------------------

GAPS = {
    "left":   Box(-0.29, 1.5, 0.0, 1.505),
    "right":  Box(3.0, 1.5, 3.29, 1.505),
    "bottom": Box(1.5, -0.29, 1.505, 0.0),
    "top":    Box(1.5, 3.0, 1.505, 3.29),
}


def _region(box):
    return kdb.Region(kdb.DBox(box.x1, box.y1, box.x2, box.y2).to_itype(0.001))


def _guarded(path, gap=None, implant="psdm", well=False, tap=True, device=(1.0, 1.0)):
    """Diffusion in a tap ring on VSS, the ring cut by a gap of one grid step.

    The ring's contacts sit in its lower left corner, which no gap reaches.
    """
    layout = kdb.Layout()
    canvas = Canvas("ring", layout)
    x, y = device
    canvas.rect("diff", x, y, x + 1.0, y + 1.0)
    canvas.rect("nsdm", x - 0.125, y - 0.125, x + 1.125, y + 1.125)

    inner, width = Box(0, 0, 3, 3), 0.29
    if tap:
        ring = _region(inner.grow(width)) - _region(inner)
        if gap:
            ring -= _region(GAPS[gap])
        canvas.region("tap", ring)
        canvas.ring(implant, inner.grow(-0.125), width + 0.25)
    if well:
        canvas.box("nwell", inner.grow(width + 0.33))

    canvas.rect("licon", -0.23, -0.23, -0.06, -0.06)
    canvas.rect("li", -0.29, -0.29, 0.0, 0.0)
    canvas.rect("mcon", -0.23, -0.23, -0.06, -0.06)
    canvas.label("met1", "VSS", canvas.rect("met1", -0.29, -0.29, 0.0, 0.0))
    canvas.write(path)


def test_closed_ring_passes(cases, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    _guarded(tmp_path / "ring.gds")
    status, out, err = _run(cases / RULES / "ring.toml", capsys)
    assert status == 0, out + err
    assert out.strip() == ("ring: clean, 0 deep n-well islands, 1 tap ring with VSS among their "
                           "nets, no sensitive net")


@pytest.mark.parametrize("gap", GAPS)
def test_gap_in_a_ring_side_fails(cases, tmp_path, monkeypatch, capsys, gap):
    monkeypatch.chdir(tmp_path)
    _guarded(tmp_path / "ring.gds", gap=gap)
    status, out, _ = _run(cases / RULES / "ring.toml", capsys)
    assert status == 1
    assert out.splitlines()[:2] == [
        "guard ring open: cell ring, net VSS, tap at (-0.290, -0.290; 3.290, 3.290) um "
        "is not closed",
        "guard ring open: cell ring, diffusion at (1.000, 1.000; 2.000, 2.000) um lies in "
        "no closed tap ring"]


# A p-tap must lie outside n-well and an n-tap inside it, in either order of
# implant and well.
@pytest.mark.parametrize("implant, well, status", [
    ("psdm", False, 0), ("nsdm", True, 0), ("nsdm", False, 1), ("psdm", True, 1)])
def test_ring_implant_suits_its_well(cases, tmp_path, monkeypatch, capsys, implant, well, status):
    monkeypatch.chdir(tmp_path)
    _guarded(tmp_path / "ring.gds", implant=implant, well=well)
    result, out, err = _run(cases / RULES / "ring.toml", capsys)
    assert result == status, out + err
    if status:
        assert "is neither a p-tap outside n-well nor an n-tap inside n-well" in out


OUTSIDE = "guard ring open: cell ring, diffusion at ({}) um lies in no closed tap ring"


@pytest.mark.parametrize("config, draw, lines", [
    ("ring.toml", {"tap": False},
     ["guard ring open: cell ring, net VSS, no tap is connected to a label of VSS",
      OUTSIDE.format("1.000, 1.000; 2.000, 2.000")]),
    ("ring_unknown_net.toml", {},
     ["guard ring open: cell ring, net B, no tap is connected to a label of B"]),
    ("ring.toml", {"device": (4.0, 1.0)},
     ["guard ring empty: cell ring, net VSS, tap ring at (-0.290, -0.290; 3.290, 3.290) um "
      "holds no diffusion, and a ring is drawn only around one",
      OUTSIDE.format("4.000, 1.000; 5.000, 2.000")]),
])
def test_missing_ring_fails(cases, tmp_path, monkeypatch, capsys, config, draw, lines):
    monkeypatch.chdir(tmp_path)
    _guarded(tmp_path / "ring.gds", **draw)
    status, out, _ = _run(cases / RULES / config, capsys)
    assert status == 1
    assert out.splitlines()[:-1] == lines


# ------------------------------------------------------------------------------
# MIM plates and via3
# ------------------------------------------------------------------------------

def _clusters(canvas, names):
    nets = layout_rules.Nets(canvas.layout, canvas.cell)
    return [set(nets.named[name]) for name in names]


@pytest.mark.parametrize("capm, joined", [(False, True), (True, False)])
def test_via3_joins_met4_to_capm_or_met3(capm, joined):
    canvas = Canvas("stack")
    canvas.label("met3", "LOW", canvas.rect("met3", 0.0, 0.0, 4.0, 4.0))
    if capm:
        canvas.rect("capm", 0.5, 0.5, 3.5, 3.5)
    canvas.rect("via3", 1.9, 1.9, 2.1, 2.1)
    canvas.label("met4", "HIGH", canvas.rect("met4", 1.0, 1.0, 3.0, 3.0))
    low, high = _clusters(canvas, ["LOW", "HIGH"])
    assert (low == high) is joined


def test_mim_plates_are_separate_nets(cases, tmp_path):
    build.build(cases / "mim_minimum.toml", tmp_path)
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "mim_min.gds"))
    nets = layout_rules.Nets(layout, layout.cell("mim_min"))
    plates = [set(nets.named[name]) for name in ("A", "B", "BOT")]
    assert all(plates)
    assert not (plates[0] & plates[1] or plates[0] & plates[2] or plates[1] & plates[2])


# ------------------------------------------------------------------------------
# Inputs that leave nothing to decide
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("config, draw, message", [
    ("route.toml", None, "route.gds not found"),
    ("route.toml", "text", "is not a GDS file"),
    ("route.toml", "truncated", "cannot be read"),
    ("route.toml", {"top": "other"}, "no cell route"),
    ("route.toml", {"signal": False}, "no metal wire drawn in the top cell"),
    ("unknown_net.toml", {}, "sensitive net Q is named by no label"),
    ("unknown_shield.toml", {}, "shield net Q is named by no label"),
    ("garbled.toml", {}, "cannot be read"),
    ("unknown_key.toml", {}, "unknown key 'spacing'"),
    ("same_cell.toml", {}, "listed twice"),
    ("own_shield.toml", {}, "its own shield"),
    ("zero_width.toml", {}, "positive length"),
    ("absent.toml", {}, "not found"),
    ("ring_key.toml", {}, "unknown key 'ring'"),
    ("rings_string.toml", {}, "rings must be a list of one or more net names"),
    ("rings_empty.toml", {}, "rings must be a list of one or more net names"),
    ("rings_number.toml", {}, "1 is not a net name"),
    ("rings_twice.toml", {}, "a ring net is listed twice"),
])
def test_undecidable_input_fails(cases, tmp_path, monkeypatch, capsys, config, draw, message):
    monkeypatch.chdir(tmp_path)
    if isinstance(draw, dict):
        _route(tmp_path / "route.gds", **draw)
    elif draw == "text":
        (tmp_path / "route.gds").write_text("route D B\n")
    elif draw == "truncated":
        _route(tmp_path / "route.gds")
        data = (tmp_path / "route.gds").read_bytes()
        (tmp_path / "route.gds").write_bytes(data[:len(data) // 2])
    status, out, err = _run(cases / RULES / config, capsys)
    assert status == 2
    assert message in err
    assert "clean" not in out


# ------------------------------------------------------------------------------
# Configuration and built cells
# ------------------------------------------------------------------------------

def test_every_cell_is_listed(root):
    listed = tomllib.loads((root / "drosh" / "layout_rules.toml").read_text())["cell"]
    names = {entry["name"]: entry["gds"] for entry in listed}
    for params in ("drosh/cells.toml", "tests/cases/draw_survivors.toml"):
        for cell in tomllib.loads((root / params).read_text())["cell"]:
            assert names.get(cell["name"]) == f"build/gds/{cell['name']}.gds", cell["name"]
    layout_rules.load(root / "drosh" / "layout_rules.toml")


ISLANDS = ["nfet5_island", "sw_tg", "sw_q3", "sw_pair"]


@pytest.fixture(scope="module")
def built(root, tmp_path_factory):
    out = tmp_path_factory.mktemp("built")
    build.build(root / "drosh" / "cells.toml", out, only=ISLANDS + ["route_nfet"])
    return out / "gds"


def _config(path, cells):
    lines = []
    for name, gds in cells:
        lines += ["[[cell]]", f'name = "{name}"', f'gds = "{gds}"', ""]
    path.write_text("\n".join(lines))
    return path


def test_built_islands_pass(built, tmp_path, capsys):
    config = _config(tmp_path / "built.toml", [(name, built / f"{name}.gds") for name in ISLANDS])
    status, out, err = _run(config, capsys)
    assert status == 0, out + err
    rings = {"nfet5_island": 2, "sw_tg": 4, "sw_q3": 4, "sw_pair": 4}
    assert out.splitlines() == [f"{name}: clean, 1 deep n-well island, {rings[name]} tap rings, "
                                "no sensitive net" for name in ISLANDS]


def _strip_ptap_ring(source, target, name):
    layout = kdb.Layout()
    layout.read(str(source))
    cell = layout.cell(name)
    index = {key: layout.layer(*LAYERS[key]) for key in ("dnwell", "tap", "psdm")}
    dnwell = kdb.Region(cell.shapes(index["dnwell"])).merged()
    psdm = kdb.Region(cell.shapes(index["psdm"])).merged()
    for key in ("tap", "psdm"):
        doomed = []
        for shape in cell.shapes(index[key]).each():
            piece = kdb.Region(shape.polygon)
            if not piece.inside(dnwell).is_empty() and not piece.interacting(psdm).is_empty():
                doomed.append(shape)
        assert doomed
        for shape in doomed:
            cell.shapes(index[key]).erase(shape)
    layout.write(str(target))


@pytest.mark.parametrize("name", ISLANDS)
def test_built_island_without_ptap_ring_fails(built, tmp_path, capsys, name):
    stripped = tmp_path / f"{name}.gds"
    _strip_ptap_ring(built / f"{name}.gds", stripped, name)
    status, out, _ = _run(_config(tmp_path / "stripped.toml", [(name, stripped)]), capsys)
    assert status == 1
    assert f"island not closed: cell {name}, deep n-well at (" in out
    assert "p-tap ring open" in out


def _erase(source, target, name, key):
    layout = kdb.Layout()
    layout.read(str(source))
    layout.cell(name).shapes(layout.layer(*LAYERS[key])).clear()
    layout.write(str(target))


@pytest.mark.parametrize("key, status", [(None, 0), ("met2", 1)])
def test_built_route(built, tmp_path, capsys, key, status):
    gds = built / "route_nfet.gds"
    if key:
        gds = tmp_path / "route_nfet.gds"
        _erase(built / "route_nfet.gds", gds, "route_nfet", key)
    config = tmp_path / "route.toml"
    config.write_text(f'[[cell]]\nname = "route_nfet"\ngds = "{gds}"\n'
                      'sensitive = [{net = "D", shields = ["B"], width = 0.33}]\n')
    result, out, err = _run(config, capsys)
    assert result == status, out + err


# ------------------------------------------------------------------------------
# Route landing at the middle of a drain bus
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def route_pad(cases, tmp_path_factory):
    out = tmp_path_factory.mktemp("route_pad")
    build.build(cases / RULES / "route_pad.toml", out)
    return out


def _without(path, key, pick):
    """The top cell of route_pad with one merged piece of a layer taken out."""
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell("route_pad")
    shapes = cell.shapes(layout.layer(*LAYERS[key]))
    pieces = list(kdb.Region(shapes).merged().each())
    doomed = pick(cell, layout, pieces)
    shapes.clear()
    shapes.insert(kdb.Region([piece for piece in pieces if piece != doomed]))
    layout.write(str(path))


def _plate(cell, layout, pieces):
    return max(pieces, key=lambda piece: piece.area())


def _shield(cell, layout, pieces):
    texts = cell.shapes(layout.layer(*LAYERS["met3_label"])).each()
    far = next(shape.text for shape in texts if shape.is_text() and shape.text.string == "D")
    point = kdb.Point(far.x, far.y)
    return min((piece for piece in pieces if not piece.inside(point)),
               key=lambda piece: piece.bbox().bottom)


@pytest.mark.parametrize("fault, key, pick, found", [
    (None, None, None, None),
    ("plate", "met2", _plate, "below"),
    ("shield", "met3", _shield, "beside"),
])
def test_route_on_a_drain_bus(cases, route_pad, tmp_path, monkeypatch, capsys, fault, key, pick,
                              found):
    shutil.copytree(route_pad / "gds", tmp_path / "gds")
    monkeypatch.chdir(tmp_path)
    if fault:
        _without(tmp_path / "gds" / "route_pad.gds", key, pick)
    status, out, err = _run(cases / RULES / "route_pad_rules.toml", capsys)
    if not fault:
        assert status == 0, out + err
        assert out.startswith("route_pad: clean, ")
        return
    assert status == 1, out + err
    lines = out.splitlines()[:-1]
    assert lines and all(line.startswith("not shielded: cell route_pad, net D, met3, ")
                         for line in lines), out
    assert any(f", met3, {found}, " in line for line in lines)


# ------------------------------------------------------------------------------
# Guard rings of every listed cell
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def fresh(root, tmp_path_factory):
    out = tmp_path_factory.mktemp("fresh")
    build.build([root / "drosh" / "cells.toml", root / "tests" / "cases" / "draw_survivors.toml"],
                out)
    listed = tomllib.loads((root / "drosh" / "layout_rules.toml").read_text())["cell"]
    return out / "gds", listed


def _entry(path, cell, gds):
    rings = ", ".join(f'"{net}"' for net in cell.get("rings", []))
    lines = ["[[cell]]", f'name = "{cell["name"]}"', f'gds = "{gds}"']
    if rings:
        lines.append(f"rings = [{rings}]")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.xfail(strict=True, reason="res_xhigh_4x10's ring holds poly and no diffusion and is "
                   "reported as guard ring empty (doc/primitives.md Section 6)")
def test_listed_cells_pass_on_a_fresh_build(root, fresh, tmp_path, capsys):
    gds, _ = fresh
    text = (root / "drosh" / "layout_rules.toml").read_text().replace('"build/gds/', f'"{gds}/')
    config = tmp_path / "layout_rules.toml"
    config.write_text(text)
    status, out, err = _run(config, capsys)
    assert status == 0, out + err
    assert all(": clean, " in line for line in out.splitlines())


def test_listed_cells_but_the_resistor_pass_on_a_fresh_build(root, fresh, tmp_path, capsys):
    gds, _ = fresh
    text = (root / "drosh" / "layout_rules.toml").read_text().replace('"build/gds/', f'"{gds}/')
    config = tmp_path / "layout_rules.toml"
    config.write_text(text)
    _, out, err = _run(config, capsys)
    names = [cell["name"] for cell in tomllib.loads(text)["cell"] if cell["name"] != "res_xhigh_4x10"]
    lines = {line.split(":")[0]: line for line in out.splitlines()}
    for name in names:
        assert ": clean, " in lines.get(name, ""), out + err


def _cut(source, target, name, net):
    """A flat copy of the cell with 1 um cut out of the left side of the net's ring."""
    layout = kdb.Layout()
    layout.read(str(source))
    cell = layout.cell(name)
    nets = layout_rules.Nets(layout, cell)
    ring = next(nets.shapes(net, "tap").each())
    hole = layout_rules.holes(ring).bbox()
    middle = hole.center().y
    gap = kdb.Box(ring.bbox().left, middle - 500, hole.left, middle + 500)
    cell.flatten(True)
    shapes = cell.shapes(layout.layer(*LAYERS["tap"]))
    left = kdb.Region(shapes) - kdb.Region(gap)
    shapes.clear()
    shapes.insert(left)
    layout.write(str(target))


def _rings(root):
    listed = tomllib.loads((root / "drosh" / "layout_rules.toml").read_text())["cell"]
    return [(cell["name"], net) for cell in listed for net in cell.get("rings", [])]


@pytest.mark.parametrize("name, net", _rings(Path(__file__).resolve().parents[1]))
def test_gap_in_every_listed_ring_fails(fresh, tmp_path, capsys, name, net):
    gds, listed = fresh
    cut = tmp_path / f"{name}.gds"
    _cut(gds / f"{name}.gds", cut, name, net)
    cell = next(cell for cell in listed if cell["name"] == name)
    status, out, _ = _run(_entry(tmp_path / "cut.toml", cell, cut), capsys)
    assert status == 1
    assert f"guard ring open: cell {name}, net {net}, tap at (" in out
    assert "is not closed" in out


@pytest.mark.parametrize("patch, status", [(None, 0), ("ring_gap.patch", 1)])
def test_ring_gap_patch(root, tmp_path, patch, status):
    copy = tmp_path / "copy"
    shutil.copytree(root / "drosh", copy / "drosh", ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(root / "tests" / "faults" / patch)], cwd=copy,
                       check=True, capture_output=True)
    subprocess.run([sys.executable, "-m", "drosh.build", "drosh/cells.toml", "--cell", "ring_pfet",
                    "--out", "build"], cwd=copy, check=True, capture_output=True)
    listed = tomllib.loads((root / "drosh" / "layout_rules.toml").read_text())["cell"]
    cell = next(cell for cell in listed if cell["name"] == "ring_pfet")
    _entry(copy / "rules.toml", cell, "build/gds/ring_pfet.gds")
    result = subprocess.run([sys.executable, "-m", "drosh.layout_rules", "rules.toml"], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == status, result.stdout + result.stderr
    if patch:
        assert "guard ring open: cell ring_pfet, net VSS, tap at (" in result.stdout


# ------------------------------------------------------------------------------
# Cuts through every side of every tap ring
# ------------------------------------------------------------------------------

CUT_LAYERS = ("tap", "psdm", "nsdm", "licon", "li", "mcon", "met1")

# Tap rings of each cell and how many of them carry a label on li or met1.
CUT_CELLS = {"sw_tg": (4, 3), "sw_q3": (4, 3), "sw_pair": (4, 3), "draw24_switch": (4, 3),
             "draw24_ring_switch": (5, 4), "ring_pfet": (2, 2), "route_nfet": (1, 1),
             "draw24_route_m3": (1, 1), "draw24_route_m2": (1, 1)}


def _ring_labels(layout, cell, outer, hole):
    """Points of the li and met1 labels that sit on a ring's band."""
    points = []
    for key in ("li_label", "met1_label"):
        texts = cell.begin_shapes_rec(layout.layer(*LAYERS[key]))
        while not texts.at_end():
            if texts.shape().is_text():
                point = texts.trans() * texts.shape().text.position()
                if outer.contains(point) and not hole.contains(point):
                    points.append(point)
            texts.next()
    return sorted(set((point.x, point.y) for point in points))


def _side_cuts(layout, cell):
    """Boxes 1 um long across each side of every tap ring, and under its labels."""
    half = 500
    cuts = []
    for ring in layout_rules.flat(layout, cell, "tap").each():
        outer, hole = ring.bbox(), layout_rules.holes(ring).bbox()
        middle = hole.center()
        sides = {
            "left":   kdb.Box(outer.left, middle.y - half, hole.left, middle.y + half),
            "right":  kdb.Box(hole.right, middle.y - half, outer.right, middle.y + half),
            "bottom": kdb.Box(middle.x - half, outer.bottom, middle.x + half, hole.bottom),
            "top":    kdb.Box(middle.x - half, hole.top, middle.x + half, outer.top),
        }
        for x, y in _ring_labels(layout, cell, outer, hole):
            if y < hole.bottom:
                sides["label"] = kdb.Box(x - half, outer.bottom, x + half, hole.bottom)
            elif y > hole.top:
                sides["label"] = kdb.Box(x - half, hole.top, x + half, outer.top)
            elif x < hole.left:
                sides["label"] = kdb.Box(outer.left, y - half, hole.left, y + half)
            else:
                sides["label"] = kdb.Box(hole.right, y - half, outer.right, y + half)
        cuts += [(layout_rules.um(layout, outer), side, box) for side, box in sides.items()]
    return cuts


def _cut_copy(source, target, name, box):
    layout = kdb.Layout()
    layout.read(str(source))
    cell = layout.cell(name)
    cell.flatten(True)
    for key in CUT_LAYERS:
        shapes = cell.shapes(layout.layer(*LAYERS[key]))
        left = kdb.Region(shapes) - kdb.Region(box)
        shapes.clear()
        shapes.insert(left)
    layout.write(str(target))


@pytest.mark.parametrize("name", CUT_CELLS)
def test_cut_through_any_ring_side_fails(fresh, tmp_path, capsys, name):
    gds, listed = fresh
    layout = kdb.Layout()
    layout.read(str(gds / f"{name}.gds"))
    cuts = _side_cuts(layout, layout.cell(name))
    rings, labelled = CUT_CELLS[name]
    assert len(cuts) == 4 * rings + labelled

    cell = next(cell for cell in listed if cell["name"] == name)
    missed = []
    for place, side, box in cuts:
        cut = tmp_path / f"{name}.gds"
        _cut_copy(gds / f"{name}.gds", cut, name, box)
        status, out, err = _run(_entry(tmp_path / "cut.toml", cell, cut), capsys)
        if status != 1 or f"tap at {place} is not closed" not in out:
            missed.append(f"{place} {side}: exit {status}\n{out}{err}")
    assert not missed, "\n".join(missed)


def test_ring_drawn_alone_is_empty(cases, tmp_path, monkeypatch, capsys):
    build.build(cases / "minimum.toml", tmp_path, only=["ring_min"])
    monkeypatch.chdir(tmp_path)
    status, out, err = _run(cases / RULES / "empty_ring.toml", capsys)
    assert status == 1, out + err
    lines = out.splitlines()
    assert lines[0].startswith("guard ring empty: cell ring_min, net VSS, tap ring at (")
    assert lines[0].endswith(" holds no diffusion, and a ring is drawn only around one")
    assert not any("guard ring open" in line for line in lines)
