# ------------------------------------------------------------------------------
# tests/test_shielded_route.py      Shielded route limits and geometry
# ------------------------------------------------------------------------------

import tomllib

import klayout.db as kdb
import pytest

from drosh.draw import Box, Canvas
from drosh.kit import LAYERS, Kit
from drosh.primitives import GuardRing, ParameterError, RoutedCell, ShieldedRoute, Transistor
from drosh.primitives.shielded_route import PLATE_WIDTH_MAX, bounds

PATH = [[0.0, 0.0], [0.0, 10.0], [10.0, 10.0]]


@pytest.fixture(scope="module")
def kit():
    return Kit.find("sky130A")


@pytest.fixture(scope="module")
def routed(kit):
    nfet = Transistor(kit, "nfet", 2.0, 0.5, 2)
    cell = RoutedCell(kit, nfet, "nfet_a", PATH, net="D", shield="B")
    canvas = cell.layout("route_a")
    return cell, canvas


def region(canvas, key, deep=True):
    index = canvas.layout.layer(*LAYERS[key])
    shapes = canvas.cell.begin_shapes_rec(index) if deep else canvas.cell.shapes(index)
    return kdb.Region(shapes).merged()


def um(value):
    return round(value * 1000)


# ------------------------------------------------------------------------------
# Sizes just past their minimum, and at it
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("layer, floors", [("met3", (0.3, 0.3, 0.3)), ("met2", (0.14, 0.14, 0.14))])
def test_sizes_at_their_floor(kit, layer, floors):
    route = ShieldedRoute(kit, PATH, layer=layer)
    assert (route.width, route.shield_width, route.gap) == pytest.approx(floors)


@pytest.mark.parametrize("key, value, message", [
    ("width",        0.29,  "signal width = 0.29 um is below the minimum of 0.3 um"),
    ("shield_width", 0.295, "shield width = 0.295 um is below the minimum of 0.3 um"),
    ("gap",          0.295, "shield gap = 0.295 um is below the minimum of 0.3 um"),
    ("gap",          0.605, "shield gap = 0.605 um is above the maximum of 0.6 um"),
    ("width",        0.305, "signal width = 0.305 um must be a multiple of 0.01 um"),
    ("shield_width", 0.3025, "shield width = 0.3025 um is off the 0.005 um grid"),
    ("width",        "0.3", "signal width must be a number"),
    ("gap",          float("nan"), "shield gap = nan is not a finite number"),
])
def test_bad_size(kit, key, value, message):
    with pytest.raises(ParameterError, match=message):
        ShieldedRoute(kit, PATH, **{key: value})


def test_met2_floor_past(kit):
    with pytest.raises(ParameterError, match="shield gap = 0.135 um is below the minimum of 0.14"):
        ShieldedRoute(kit, PATH, layer="met2", gap=0.135)


def test_plate_past_wide_metal(kit):
    route = ShieldedRoute(kit, PATH, width=1.0, gap=0.6, shield_width=0.4)
    assert 2 * route.reach == pytest.approx(PLATE_WIDTH_MAX)
    with pytest.raises(ParameterError, match="signal width = 1.0 um is above the maximum of "
                                             "0.99 um on met3 with shield width 0.405 um and "
                                             "shield gap 0.6 um"):
        ShieldedRoute(kit, PATH, width=1.0, gap=0.6, shield_width=0.405)
    ShieldedRoute(kit, PATH, width=0.99, gap=0.6, shield_width=0.405)


def test_shield_and_gap_leave_no_room(kit):
    with pytest.raises(ParameterError, match="^shield width 1 um and shield gap 0.6 um leave no "
                                             "room on met3 for a signal wire: .* would be "
                                             "3.500 um wide"):
        ShieldedRoute(kit, PATH, shield_width=1.0, gap=0.6)


# ------------------------------------------------------------------------------
# Greatest signal and shield width of each layer, where the plate is 3 um wide
# ------------------------------------------------------------------------------

# With the least shield and gap the plate reaches past each edge of the wire by
# the gap and then the tie via: on met3 0.3 + 0.065 + 0.2 + 0.04 um (the via2
# cut set in a 0.33 um pad, and met2 round it), on met2 0.14 + 0.055 + 0.15 +
# 0.055 um. With the least wire and gap, the shield sets the plate's edge.
GREATEST = {"met3": {"signal width": 1.79, "shield width": 1.05},
            "met2": {"signal width": 2.2, "shield width": 1.29}}


@pytest.mark.parametrize("layer", ["met3", "met2"])
def test_greatest_sizes(kit, layer):
    assert bounds(kit, layer) == GREATEST[layer]


@pytest.mark.parametrize("layer, key, greatest, step", [
    ("met3", "width", 1.79, 0.01), ("met2", "width", 2.2, 0.01),
    ("met3", "shield_width", 1.05, 0.005), ("met2", "shield_width", 1.29, 0.005),
])
def test_greatest_size_fills_the_plate(kit, layer, key, greatest, step):
    route = ShieldedRoute(kit, PATH, layer=layer, **{key: greatest})
    assert 2 * route.reach == pytest.approx(PLATE_WIDTH_MAX)
    name = {"width": "signal width", "shield_width": "shield width"}[key]
    past = round(greatest + step, 3)
    with pytest.raises(ParameterError, match=f"^{name} = {past} um is above the maximum of "
                                             f"{greatest:g} um on {layer}, where"):
        ShieldedRoute(kit, PATH, layer=layer, **{key: past})


def test_readme_states_the_greatest_sizes(root):
    rows = {line.split("|")[1].strip(): line.split("|")[3].strip()
            for line in (root / "README.md").read_text().splitlines() if line.startswith("| ")}
    for key, row in (("signal width", "signal width of a route"), ("shield width", "shield width")):
        stated = f"{GREATEST['met3'][key]:g} on met3, {GREATEST['met2'][key]:g} on met2, "
        assert rows[row].startswith(stated), rows[row]


def test_unknown_layer(kit):
    with pytest.raises(ParameterError, match="route layer must be one of met3, met2, got 'met4'"):
        ShieldedRoute(kit, PATH, layer="met4")


# ------------------------------------------------------------------------------
# Paths that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("path, message", [
    ([[0.0, 0.0], [5.0, 5.0]], "route segment 1 from \\[0.0, 0.0\\] to \\[5.0, 5.0\\] is neither"),
    ([[0.0, 0.0]], "route path needs two points or more, got 1"),
    ([], "route path needs two points or more, got 0"),
    ("0 0 10 0", "route path must be a list of \\[x, y\\] points"),
    ([[0.0, 0.0, 0.0], [5.0, 0.0]], "route path must be a list of \\[x, y\\] points"),
    ([[0.0, 0.0], ["a", 0.0]], "route point \\['a', 0.0\\] must hold two finite numbers"),
    ([[0.0, 0.0], [float("inf"), 0.0]], "must hold two finite numbers"),
    ([[0.0, 0.0], [5.0, 0.0], [5.0, 0.0]], "route point 3 repeats point 2"),
    ([[0.0, 0.0], [5.0, 0.0], [2.0, 0.0]], "route segment 2 turns back"),
    ([[0.0, 0.0], [5.0025, 0.0]], "route point = 5.0025 um is off the 0.005 um grid"),
    ([[0.0, 0.0], [0.0, 5.0], [5.0, 5.0], [5.0, 0.5], [-5.0, 0.5]],
     "route segments 1 and 4 come within"),
    ([[0.0, 0.0], [2001.0, 0.0]], "route length = 2001.000 um is above the maximum of 2000.0 um"),
])
def test_bad_path(kit, path, message):
    with pytest.raises(ParameterError, match=message):
        ShieldedRoute(kit, path)


def test_segment_just_past_its_minimum(kit):
    route = ShieldedRoute(kit, PATH)
    least = round(route.segment_min, 3)
    ShieldedRoute(kit, [[0.0, 0.0], [0.0, least], [5.0, least]])
    with pytest.raises(ParameterError, match=f"route segment 1 is {least - 0.005:.3f} um long"):
        ShieldedRoute(kit, [[0.0, 0.0], [0.0, least - 0.005], [5.0, least - 0.005]])


def test_straight_runs_are_joined(kit):
    route = ShieldedRoute(kit, [[0.0, 0.0], [0.0, 4.0], [0.0, 10.0], [10.0, 10.0]])
    assert route.points == [(0.0, 0.0), (0.0, 10.0), (10.0, 10.0)]


@pytest.mark.parametrize("path, landing, message", [
    ([[0.0, 0.0], [1.0, 0.0]], [(-0.2, -0.2, 0.2, 0.2)], "route segment 1 is 1.000 um long"),
    ([[1.0, 0.0], [1.0, 2.0]], [(-0.2, -0.2, 0.2, 0.2)], "first point \\[1.0, 0.0\\] is not on the met2"),
    ([[0.0, 0.0], [0.0, 10.0]], [(-0.2, -0.2, 0.2, 0.2), (-2.0, 3.0, 2.0, 3.5)],
     "the landing met2 cuts the shield plate in pieces"),
    ([[0.0, 0.0], [0.0, 2.0]], [(-2.0, -0.2, 2.0, 1.9)], "cannot cover the wire beside the landing"),
    ([[0.0, 0.0], [0.0, 1.81]], [(-2.0, -0.2, 2.0, 1.0)], "a shield has no room for a tie via"),
])
def test_bad_landing(kit, path, landing, message):
    metal = kdb.Region()
    for box in landing:
        metal += kdb.Region(kdb.DBox(*box).to_itype(0.001))
    with pytest.raises(ParameterError, match=message):
        ShieldedRoute(kit, path, landing=metal)


# ------------------------------------------------------------------------------
# Wide wires at the landing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("layer, width, landed, head", [
    ("met3", 0.33, True,  0.165),
    ("met3", 0.34, True,  0.165),
    ("met3", 0.34, False, 0.17),
    ("met2", 0.32, True,  0.16),
    ("met2", 0.33, True,  0.16),
])
def test_wire_stops_at_the_landing_pad(kit, layer, width, landed, head):
    landing = Box(-2.0, -0.15, 2.0, 0.15) if landed else None
    route = ShieldedRoute(kit, PATH, layer=layer, width=width, landing=landing)
    assert route.head == pytest.approx(head)
    assert route.wire_region.bbox().bottom == um(-head)
    assert min(t1 for _, _, _, t1, _, _ in route.shields[:2]) == pytest.approx(-head)


@pytest.mark.parametrize("layer, sizes, bar, path", [
    ("met3", (0.89, 0.345, 0.525), Box(-3.0, -0.15, 3.0, 0.15),
     [[0.0, 0.0], [0.0, 3.245], [26.98, 3.245]]),
    ("met2", (0.72, 0.755, 0.22), Box(-0.7, -0.13, 0.7, 0.13),
     [[0.0, 0.0], [0.0, 16.28], [-8.51, 16.28]]),
])
def test_wide_wire_on_a_landing_bar(kit, layer, sizes, bar, path):
    width, shield_width, gap = sizes
    route = ShieldedRoute(kit, path, layer=layer, width=width, shield_width=shield_width,
                          gap=gap, landing=bar)
    assert route.plate.count() == 1
    assert (route.wire_region - route.window - route.plate).is_empty()
    space = um(route.below_space)
    own = (kdb.Region(kdb.DBox(bar.x1, bar.y1, bar.x2, bar.y2).to_itype(0.001)) + _pad(route))
    assert (route.plate & own.merged().sized(space, space, 2)).is_empty()
    assert route.plate.bbox().bottom >= route.wire_region.bbox().bottom


@pytest.mark.parametrize("gap, count", [(0.49, 21), (0.495, 22)])
def test_tie_cuts_keep_their_spacing_at_a_bend(kit, gap, count):
    route = ShieldedRoute(kit, PATH, shield_width=0.33, gap=gap)
    cuts = route.tie_cuts
    space = kit.rule("via2_space")
    assert len(cuts) == count
    for k, first in enumerate(cuts):
        for second in cuts[k + 1:]:
            assert max(second.x1 - first.x2, first.x1 - second.x2,
                       second.y1 - first.y2, first.y1 - second.y2) >= space - 1e-9


@pytest.mark.parametrize("apart, joined", [(0.135, True), (0.14, False)])
def test_plate_joins_shield_metal_closer_than_the_spacing(kit, apart, joined):
    route = ShieldedRoute(kit, [[0.0, 0.0], [0.0, 10.0]], layer="met2")
    before = route.plate.dup()
    edge = route.reach + apart
    metal = kdb.Region(kdb.DBox(edge, 2.0, edge + 1.0, 5.0).to_itype(0.001))
    plate = route.join(metal)
    assert ((plate + metal).merged().count() == 1) is joined
    assert (plate ^ before).is_empty() is not joined
    assert (plate + metal).merged().space_check(um(kit.rule("m1_space"))).is_empty()


def test_met2_route_on_a_gate_bar(kit):
    nfet = Transistor(kit, "nfet", 2.0, 0.5, 2)
    cell = RoutedCell(kit, nfet, "nfet_c", [[0.0, 0.0], [0.0, 16.28], [-8.51, 16.28]],
                      net="G", shield="B", layer="met2", width=0.72, shield_width=0.755, gap=0.22)
    canvas = cell.layout("route_c")
    route = cell.route
    ring = nfet.rings["B"]
    ring_metal = (kdb.Region(kdb.DBox(ring.metal.x1, ring.metal.y1, ring.metal.x2,
                                      ring.metal.y2).to_itype(0.001))
                  - kdb.Region(kdb.DBox(ring.metal_inner.x1, ring.metal_inner.y1,
                                        ring.metal_inner.x2, ring.metal_inner.y2).to_itype(0.001)))
    space = um(kit.rule("m1_space"))
    assert (route.plate + ring_metal).merged().space_check(space).is_empty()
    assert region(canvas, "met1").space_check(space).is_empty()
    assert (route.wire_region - route.window - route.plate).is_empty()


# ------------------------------------------------------------------------------
# Sizes picked as the greater of two
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("shield_width, reach, pads", [(0.3, 0.755, True), (0.5, 0.95, False)])
def test_plate_reach_and_tie_pads(kit, shield_width, reach, pads):
    route = ShieldedRoute(kit, PATH, shield_width=shield_width)
    assert route.reach == pytest.approx(reach)
    assert bool(route.ties()[1]) is pads


@pytest.mark.parametrize("gap, start", [(0.3, 0.465), (0.35, -0.15)])
def test_shields_clear_the_landing_pad(kit, gap, start):
    landing = Box(-0.5, -0.2, 0.5, 0.2)
    route = ShieldedRoute(kit, PATH, gap=gap, landing=landing)
    firsts = [t1 for (_, _, _, t1, _, _), k in zip(route.shields, range(2))]
    assert firsts == pytest.approx([start, start])


# ------------------------------------------------------------------------------
# Geometry of route_a
# ------------------------------------------------------------------------------

def test_plate_covers_the_wire_to_its_far_end(routed):
    cell, canvas = routed
    route = cell.route
    wire = route.wire_region
    plate = region(canvas, "met2") & route.plate
    assert (wire - route.window - plate).is_empty()
    far = route.far_end()
    assert plate.bbox().right == um(far.x2) == wire.bbox().right


def test_plate_stops_at_the_spacing_from_the_landing(routed, kit):
    cell, canvas = routed
    route = cell.route
    landing = region(canvas, "met2").interacting(kdb.Region(kdb.Box(um(0.93), um(1.49),
                                                                    um(0.94), um(1.51))))
    space = um(kit.rule("m2_space"))
    assert (route.plate & landing.sized(space, space, 2)).is_empty()
    assert not (route.plate & landing.sized(space + 5, space + 5, 2)).is_empty()

    # Under the wire the plate begins right at that spacing.
    column = kdb.Region(kdb.Box(um(0.785), 0, um(1.085), um(5.0)))
    assert (route.plate & column).bbox().bottom == landing.bbox().top + space


def test_shields_run_beside_the_whole_wire(routed, kit):
    cell, canvas = routed
    route = cell.route
    metal = region(canvas, "met3", deep=False)
    wire = metal.interacting(route.wire_region)
    shields = metal.not_interacting(route.wire_region)
    assert shields.count() == 2

    gap = um(2 * kit.rule("m3_space"))
    edges = wire.edges().outside_part(route.window).with_length(um(route.width) + 1, None)
    assert edges.outside_part(shields.sized(gap, gap, 2)).is_empty()

    # Both shields reach the wire's far end, and stand at the drawn gap.
    far = um(route.far_end().x2)
    for shield in shields.each():
        assert shield.bbox().right >= far
    near = um(route.gap)
    assert (shields & route.wire_region.sized(near - 1, near - 1, 2)).is_empty()


def test_shields_are_tied_to_the_plate_and_the_ring(routed):
    cell, canvas = routed
    route = cell.route
    cuts = region(canvas, "via2", deep=False)
    shields = region(canvas, "met3", deep=False).not_interacting(route.wire_region)
    assert shields.count() == 2
    assert shields.not_interacting(cuts).is_empty()
    ring = cell.content.rings["B"]
    ring_metal = kdb.Region(kdb.DBox(ring.metal.x1, ring.metal.y1, ring.metal.x2,
                                     ring.metal.y2).to_itype(0.001))
    vias = region(canvas, "via", deep=False)
    assert not (vias & ring_metal & route.plate).is_empty()


def test_ports_of_the_routed_cell(routed):
    cell, canvas = routed
    assert sorted(text for _, text, _ in canvas.labels) == ["B", "D", "G", "S"]
    metal, _, box = next(label for label in canvas.labels if label[1] == "D")
    assert metal == "met3"
    assert (box.x2, box.y2) == pytest.approx((10.935 + 0.15, 11.5 + 0.15))
    spice = cell.spice("route_a")
    assert ".subckt route_a D G S B\nXnfet_a D G S B nfet_a\n.ends route_a" in spice


def test_met2_route_lands_on_metal1(kit):
    canvas = Canvas("met2_a")
    landing = Box(-0.5, -0.2, 0.5, 0.2)
    canvas.box("met1", landing)
    route = ShieldedRoute(kit, PATH, layer="met2", landing=landing)
    route.draw(canvas)
    space = um(kit.rule("m1_space"))
    own = kdb.Region(kdb.Box(um(-0.5), um(-0.2), um(0.5), um(0.2))) + _pad(route)
    assert (route.plate & own.merged().sized(space, space, 2)).is_empty()
    assert not (route.plate & own.merged().sized(space + 5, space + 5, 2)).is_empty()
    assert (route.wire_region - route.window - route.plate).is_empty()
    assert not region(canvas, "via", deep=False).is_empty()


def _pad(route):
    box = dict(route.pads)[route.below]
    return kdb.Region(kdb.DBox(box.x1, box.y1, box.x2, box.y2).to_itype(0.001))


# ------------------------------------------------------------------------------
# Routed cells that must fail
# ------------------------------------------------------------------------------

def test_route_over_other_metal_fails(kit):
    nfet = Transistor(kit, "nfet", 2.0, 0.5, 2)
    cell = RoutedCell(kit, nfet, "nfet_a", [[0.0, 0.0], [0.0, -10.0]])
    with pytest.raises(ParameterError, match="comes closer than 0.14 um to other met2 of nfet_a"):
        cell.layout("route_a")


def test_port_not_below_the_route_fails(kit):
    nfet = Transistor(kit, "nfet", 2.0, 0.5, 2)
    cell = RoutedCell(kit, nfet, "nfet_a", PATH, net="G")
    with pytest.raises(ParameterError, match="nfet_a has no G port on met2"):
        cell.layout("route_a")


def test_shield_without_ring_fails(kit):
    nfet = Transistor(kit, "nfet", 2.0, 0.5, 2)
    cell = RoutedCell(kit, nfet, "nfet_a", PATH, shield="VSS")
    with pytest.raises(ParameterError, match="nfet_a has no guard ring on VSS"):
        cell.layout("route_a")


def test_met2_route_ties_by_overlapping_the_ring(kit):
    nfet = Transistor(kit, "nfet", 2.0, 0.5, 1)
    cell = RoutedCell(kit, nfet, "nfet_b", [[0.0, 0.0], [5.0, 0.0]], layer="met2",
                      width=0.14, shield_width=0.14, gap=0.14)
    canvas = cell.layout("route_b")
    ring = nfet.rings["B"]
    side = kdb.Region(kdb.DBox(ring.metal_inner.x2, ring.metal_inner.y1, ring.metal.x2,
                               ring.metal_inner.y2).to_itype(0.001))
    assert not (cell.route.plate & side).is_empty()
    assert sorted(text for _, text, _ in canvas.labels) == ["B", "D", "G", "S"]


class FarRing:
    """A port on `metal` and a guard ring on B that no route near it crosses."""

    def __init__(self, kit, metal):
        self.metal = metal
        self.rings = {"B": GuardRing(kit, "ptap", Box(50.0, 50.0, 52.0, 52.0), net="B")}

    def layout(self, name, layout=None):
        canvas = Canvas(name, layout)
        canvas.label(self.metal, "D", canvas.rect(self.metal, -0.5, -0.5, 0.5, 0.5))
        self.rings["B"].draw(canvas)
        return canvas


@pytest.mark.parametrize("layer, metal", [("met3", "met2"), ("met2", "met1")])
def test_plate_away_from_the_ring_fails(kit, layer, metal):
    cell = RoutedCell(kit, FarRing(kit, metal), "far_a", PATH, layer=layer)
    with pytest.raises(ParameterError, match="does not cross the B ring of far_a"):
        cell.layout("route_a")


def test_shield_on_the_signal_net_fails(kit):
    nfet = Transistor(kit, "nfet", 2.0, 0.5, 2)
    with pytest.raises(ParameterError, match="shield net must differ from the signal net D"):
        RoutedCell(kit, nfet, "nfet_a", PATH, net="D", shield="D")


# ------------------------------------------------------------------------------
# Parameter files: one line and no file
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    ({"width": 0.29}, "route_a: signal width = 0.29 um is below the minimum"),
    ({"shield_width": 0.295}, "route_a: shield width = 0.295 um is below the minimum"),
    ({"gap": 0.295}, "route_a: shield gap = 0.295 um is below the minimum"),
    ({"path": [[0.0, 0.0], [3.0, 4.0]]}, "route_a: route segment 1 from"),
    ({"path": [[0.0, 0.0]]}, "route_a: route path needs two points or more"),
    ({"path": [[0.0, 0.0], [0.0, float("nan")]]}, "route_a: route point [0.0, nan] must hold"),
    ({"width": "wide"}, "route_a: signal width must be a number"),
    ({"on": "nfet_b"}, "route_a: on = 'nfet_b' names no cell defined before it"),
    ({"on": "route_a"}, "route_a: on = 'route_a' names no cell defined before it"),
    ({"shield": "V SS"}, "route_a: shield = 'V SS' is not a net name"),
    ({"shield": "VSS"}, "route_a: nfet_a has no guard ring on VSS"),
    ({"layer": "met2", "width": 0.14, "shield_width": 0.14, "gap": 0.14},
     "route_a: nfet_a has no D port on met1"),
])
def test_bad_route_writes_nothing(cases, run_case, change, message):
    data = tomllib.loads((cases / "placed_min.toml").read_text())
    data["cell"][3].update(change)
    status, error, out = run_case(data)
    assert status == 1
    assert error.count("\n") == 1 and message in error
    assert error.startswith(f"drosh.build: {out.parent / 'case.toml'}: route_a: ")
    assert not out.exists()


LEAST = {"met3": {"net": "D", "width": 0.3, "shield_width": 0.3, "gap": 0.3},
         "met2": {"net": "G", "width": 0.14, "shield_width": 0.14, "gap": 0.14}}


@pytest.mark.parametrize("layer, key, greatest, past", [
    ("met3", "width", 1.79, 1.8), ("met2", "width", 2.2, 2.21),
    ("met3", "shield_width", 1.05, 1.055), ("met2", "shield_width", 1.29, 1.295),
])
def test_route_at_its_greatest_size(cases, run_case, layer, key, greatest, past):
    data = tomllib.loads((cases / "placed_min.toml").read_text())
    data["cell"][3].update(LEAST[layer], layer=layer, **{key: past})
    status, error, out = run_case(data)
    name = {"width": "signal width", "shield_width": "shield width"}[key]
    assert status == 1
    assert error.count("\n") == 1
    assert error.startswith(f"drosh.build: {out.parent / 'case.toml'}: route_a: {name} = {past} um "
                            f"is above the maximum of {greatest:g} um on {layer}, ")
    assert not out.exists()

    data["cell"][3][key] = greatest
    status, error, out = run_case(data)
    assert status == 0, error
    assert (out / "gds" / "route_a.gds").exists()


def test_route_on_a_later_cell_fails(cases, run_case):
    data = tomllib.loads((cases / "placed_min.toml").read_text())
    data["cell"] = [data["cell"][3], *data["cell"][:3]]
    status, error, out = run_case(data)
    assert status == 1 and "on = 'nfet_a' names no cell defined before it" in error
    assert not out.exists()
