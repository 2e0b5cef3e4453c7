# ------------------------------------------------------------------------------
# tests/test_guard_ring_around.py      Guard ring around a placed cell
# ------------------------------------------------------------------------------

import tomllib

import klayout.db as kdb
import pytest

from drosh import build
from drosh.draw import Box, Canvas
from drosh.kit import LAYERS, Kit
from drosh.primitives import ParameterError, RingAround, Transistor


@pytest.fixture(scope="module")
def kit():
    return Kit.find("sky130A")


class Overrides:
    """The kit with some rule values replaced."""

    def __init__(self, kit, **values):
        self.kit, self.values = kit, values

    def rule(self, key):
        return self.values.get(key, self.kit.rule(key))


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def test_ring_keeps_its_clearance_from_the_pfet_well(kit):
    pfet = Transistor(kit, "pfet", 2.0, 0.5, 2)
    ring = RingAround(kit, pfet, "pfet_a")
    canvas = ring.layout("ring_a")
    child = next(canvas.cell.each_inst()).cell
    assert child.name == "pfet_a"

    well = kdb.Region(child.begin_shapes_rec(canvas.layout.layer(*LAYERS["nwell"]))).bbox()
    well = well.to_dtype(0.001)
    inner = ring.ring.inner
    for gap in (well.left - inner.x1, well.bottom - inner.y1, inner.x2 - well.right,
                inner.y2 - well.top):
        assert gap == pytest.approx(0.43)

    # n-tap of the pfet's own ring to the new p-tap, diff/tap.20
    ntap = pfet.rings["B"].outer
    assert ntap.x1 - inner.x1 == pytest.approx(0.76)


def test_hvi_is_left_out_of_the_extent(kit):
    pfet = Transistor(kit, "pfet", 2.0, 0.5, 2)
    ring = RingAround(kit, pfet, "pfet_a")
    canvas = ring.layout("ring_a")
    child = pfet.layout("pfet_b")
    assert child.bbox().x1 < child.extent().x1 - 0.1
    assert ring.ring.inner.x1 == pytest.approx(child.extent().x1 - 0.43)
    assert canvas.extent(["hvi"]).x1 == pytest.approx(ring.ring.outer.x1 - 0.185)


def _merged(canvas, key):
    return kdb.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(*LAYERS[key]))).merged()


def test_ring_around_an_nfet_keeps_the_implant_spacing(kit):
    nfet = Transistor(kit, "nfet", 2.0, 0.5, 2)
    ring = RingAround(kit, nfet, "nfet_a", net="B")
    canvas = ring.layout("ring_a")
    assert ring.ring.inner.x1 == pytest.approx(-0.79 - 0.505)

    # psdm.1 of 0.38 um between the two rings' implants, exactly
    psdm = _merged(canvas, "psdm")
    assert psdm.count() == 2
    assert psdm.space_check(380).is_empty()
    assert not psdm.space_check(385).is_empty()

    # diff/tap.15a between the two taps
    tap = _merged(canvas, "tap")
    assert tap.space_check(300).is_empty()
    assert nfet.rings["B"].outer.x1 - ring.ring.inner.x1 == pytest.approx(0.63)


@pytest.mark.parametrize("values, expected", [
    ({"mvndiff_ptap_space": 0.37}, 0.43),
    ({"mvndiff_ptap_space": 0.5}, 0.5),
    ({"ptap_nwell_space": 0.6}, 0.6),
])
def test_clearance_is_the_greatest_spacing(kit, values, expected):
    pfet = Transistor(kit, "pfet", 2.0, 0.5, 2)
    ring = RingAround(Overrides(kit, **values), pfet, "pfet_a")
    child = pfet.layout("pfet_a")
    assert ring.clearance(child) == pytest.approx(expected)


@pytest.mark.parametrize("values, expected", [
    ({}, 0.505),
    ({"psdm_space": 0.45}, 0.575),
    ({"mvndiff_ptap_space": 0.6}, 0.6),
    ({"mvndiff_ptap_space": 0.6, "psdm_space": 0.5}, 0.625),
])
def test_clearance_from_an_implant_at_the_edge(kit, values, expected):
    nfet = Transistor(kit, "nfet", 2.0, 0.5, 2)
    ring = RingAround(Overrides(kit, **values), nfet, "nfet_a", net="B")
    child = nfet.layout("nfet_a")
    assert ring.clearance(child) == pytest.approx(expected)


def test_views_hold_both_cells(tmp_path, kit):
    pfet = Transistor(kit, "pfet", 2.0, 0.5, 2)
    ring = RingAround(kit, pfet, "pfet_a", net="VSS")
    ring.layout("ring_a").write(tmp_path / "ring_a.gds")
    layout = kdb.Layout()
    layout.read(str(tmp_path / "ring_a.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["ring_a"]
    top = layout.top_cell()
    labels = {shape.text.string for index in layout.layer_indexes()
              for shape in top.shapes(index).each(kdb.Shapes.STexts)}
    assert labels == {"D", "G", "S", "B", "VSS"}

    spice = ring.spice("ring_a")
    assert ".subckt pfet_a D G S B" in spice
    assert ".subckt ring_a D G S B VSS\nXpfet_a D G S B pfet_a\n.ends ring_a" in spice
    assert spice.count("pfet_g5v0d10v5") == 2


# ------------------------------------------------------------------------------
# Parameters that must fail
# ------------------------------------------------------------------------------

def test_ring_width_past_minimum(kit):
    pfet = Transistor(kit, "pfet", 2.0, 0.5, 2)
    RingAround(kit, pfet, "pfet_a", width=0.29)
    with pytest.raises(ParameterError, match="ring width = 0.28 um is below the minimum of 0.29"):
        RingAround(kit, pfet, "pfet_a", width=0.28)


def test_ntap_ring_around_fails(kit):
    pfet = Transistor(kit, "pfet", 2.0, 0.5, 2)
    with pytest.raises(ParameterError, match="must be a ptap ring"):
        RingAround(kit, pfet, "pfet_a", kind="ntap")


class ThinCell:
    """Diffusion with no hvi over it."""

    def layout(self, name, layout=None):
        canvas = Canvas(name, layout)
        canvas.rect("diff", 0, 0, 1, 1)
        return canvas


def test_content_outside_hvi_fails(kit):
    with pytest.raises(ParameterError, match="thin_a has diffusion outside hvi"):
        RingAround(kit, ThinCell(), "thin_a").layout("ring_a")


# ------------------------------------------------------------------------------
# Substrate taps of the child
# ------------------------------------------------------------------------------

def _build(kit, cells):
    """Cells made and drawn in order, as the build does, the last one returned."""
    made = {}
    for name, kind, values in cells:
        made[name] = build.make(kit, kind, name, values, made)
        made[name].layout(name)
    return made[name]


NFET   = ("nfet_a", "transistor", {"device": "nfet", "w": 2.0, "l": 0.5, "fingers": 2})
PFET   = ("pfet_a", "transistor", {"device": "pfet", "w": 2.0, "l": 0.5, "fingers": 2})
SWITCH = ("switch_a", "switch", {"nfet": {"w": 2.0, "l": 0.5, "fingers": 2},
                                 "pfet": {"w": 2.0, "l": 0.5, "fingers": 2}})
ISLAND = ("island_a", "dnw_island", {"nfet": {"w": 2.0, "l": 0.5, "fingers": 2}})


def _ring(around, net, width=0.29):
    return ("ring_a", "guard_ring", {"tap": "ptap", "around": around, "net": net, "width": width})


@pytest.mark.parametrize("cells, message", [
    ([NFET, _ring("nfet_a", "VSS")], "nfet_a taps the substrate on B, so a p-tap ring on VSS "
                                     "around it would short VSS to B"),
    ([SWITCH, _ring("switch_a", "SUB", 1.49)], "switch_a taps the substrate on VSS, so a p-tap "
                                               "ring on SUB around it would short SUB to VSS"),
    ([SWITCH, _ring("switch_a", "PW")], "switch_a taps the substrate on VSS"),
    ([NFET, ("ring_b", "guard_ring", {"tap": "ptap", "around": "nfet_a", "net": "B"}),
      _ring("ring_b", "VSS")], "ring_b taps the substrate on B"),
    ([NFET, ("route_a", "shielded_route", {"on": "nfet_a", "net": "D", "shield": "B",
                                           "path": [[0.0, 0.0], [0.0, 10.0]]}),
      _ring("route_a", "VSS")], "route_a taps the substrate on B"),
])
def test_ring_on_another_substrate_net_fails(kit, cells, message):
    with pytest.raises(ParameterError, match=message):
        _build(kit, cells)


@pytest.mark.parametrize("cells", [
    [NFET, _ring("nfet_a", "B")],
    [SWITCH, _ring("switch_a", "VSS", 1.49)],
    [NFET, ("ring_b", "guard_ring", {"tap": "ptap", "around": "nfet_a", "net": "B"}),
     _ring("ring_b", "B")],
    [PFET, _ring("pfet_a", "VSS")],
    [PFET, _ring("pfet_a", "SUB")],
    [ISLAND, _ring("island_a", "SUB")],
])
def test_ring_on_the_substrate_net_or_free_builds(kit, cells):
    ring = _build(kit, cells)
    assert ring.ring.net == cells[-1][2]["net"]


def test_island_ring_in_deep_nwell_is_no_substrate_tap(kit):
    island = build.make(kit, "dnw_island", "island_a", ISLAND[2])
    ring = RingAround(kit, island, "island_a", net="SUB")
    child = island.layout("island_a")
    assert ring.substrate_nets(child) == set()
    assert set(island.rings) == {"PW", "NW"}


class LooseTap:
    """A p-tap outside any deep n-well that no ring of the cell names."""

    def layout(self, name, layout=None):
        canvas = Canvas(name, layout)
        canvas.rect("tap", 0, 0, 1, 1)
        canvas.rect("psdm", -0.125, -0.125, 1.125, 1.125)
        canvas.rect("hvi", -0.185, -0.185, 1.185, 1.185)
        return canvas


def test_substrate_tap_on_no_known_net_fails(kit):
    with pytest.raises(ParameterError, match="loose_a has a substrate tap on no known net"):
        RingAround(kit, LooseTap(), "loose_a").layout("ring_a")


@pytest.mark.parametrize("case, cell, nets", [
    ("ring_short_nfet.toml", "ring_vss", ("VSS", "B")),
    ("ring_short_switch.toml", "ring_sub", ("SUB", "VSS")),
])
def test_short_stops_the_build_with_one_line(cases, tmp_path, capsys, case, cell, nets):
    out = tmp_path / "out"
    status = build.main([str(cases / case), "--out", str(out)])
    error = capsys.readouterr().err
    assert status == 1
    assert error.count("\n") == 1 and error.startswith(f"drosh.build: {cases / case}: {cell}: ")
    assert f"on {nets[0]} around it would short {nets[0]} to {nets[1]}" in error
    assert not out.exists()


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def test_case_builds(cases, tmp_path):
    written = build.build(cases / "placed_min.toml", tmp_path)
    assert tmp_path / "gds" / "ring_a.gds" in written


@pytest.mark.parametrize("change, message", [
    ({"around": "pfet_b"}, "ring_a: around = 'pfet_b' names no cell defined before it"),
    ({"around": "route_a"}, "ring_a: around = 'route_a' names no cell defined before it"),
    ({"around": 5}, "ring_a: around = 5 names no cell"),
    ({"inner": [2.0, 2.0]}, "ring_a: a guard ring takes inner or around"),
    ({"width": 0.28}, "ring_a: ring width = 0.28 um is below the minimum"),
    ({"tap": "ntap"}, "ring_a: a ring around a cell must be a ptap ring"),
    ({"net": "V SS"}, "ring_a: net = 'V SS' is not a net name"),
])
def test_bad_ring_writes_nothing(cases, run_case, change, message):
    data = tomllib.loads((cases / "placed_min.toml").read_text())
    data["cell"][2].update(change)
    status, error, out = run_case(data)
    assert status == 1
    assert message in error
    assert not out.exists()


def test_ring_needs_inner_or_around(cases, run_case):
    data = tomllib.loads((cases / "placed_min.toml").read_text())
    del data["cell"][2]["around"]
    status, error, out = run_case(data)
    assert status == 1 and "inner or around" in error
    assert not out.exists()


def test_inner_form_still_builds(kit):
    ring = build.make(kit, "guard_ring", "ring_b", {"tap": "ntap", "inner": [2.0, 1.0]})
    assert (ring.inner.width, ring.inner.height) == (2.0, 1.0)
    assert isinstance(ring.inner, Box)
