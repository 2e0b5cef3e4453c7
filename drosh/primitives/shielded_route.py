# ------------------------------------------------------------------------------
# drosh/primitives/shielded_route.py      Signal wire with shields beside and below
# ------------------------------------------------------------------------------

import math
import numbers

import klayout.db as kdb

from drosh.draw import DBU, Box, Canvas, down, row
from drosh.kit import LAYERS
from drosh.netlist import subcircuit
from drosh.primitives.common import GRID, MAXIMUM, ParameterError, length, on_grid
from drosh.spice import render

# Metal wider than 3 um takes the wide-metal spacing (met2.3b, met3.3d), which
# the plate's exact spacing from the landing would break. The plate holds the
# wire, both gaps and both shields or tie vias, so this bound sets the greatest
# signal width and shield width of each layer (bounds()).
PLATE_WIDTH_MAX = 3.0

TIE_PITCH = 2.0

# ------------------------------------------------------------------------------
# Route layers, the layer below and their rule keys
# ------------------------------------------------------------------------------

STACK = {
    "met3": {"below": "met2", "via": "via2", "width": "m3_width", "space": "m3_space",
             "over": ("m3_over_via2", "m3_over_via2"),
             "under": ("m2_over_via2", "m2_over_via2_dir"),
             "below_width": "m2_width", "below_space": "m2_space"},
    "met2": {"below": "met1", "via": "via", "width": "m2_width", "space": "m2_space",
             "over": ("m2_over_via", "m2_over_via_dir"),
             "under": ("m1_over_via", "m1_over_via_dir"),
             "below_width": "m1_width", "below_space": "m1_space"},
}


def _beyond(kit, layer, shield_width, gap):
    """How far the plate reaches past each edge of the wire: the gap, then the
    wider of the shield and the tie via's cut with the metal below round it."""
    rules = STACK[layer]
    cut = kit.rule(rules["via"])
    over, under = kit.rule(rules["over"][0]), kit.rule(rules["under"][0])
    tie_metal = max(shield_width, cut + 2 * over)
    return gap + max(shield_width, down((tie_metal - cut) / 2) + cut + under)


def bounds(kit, layer):
    """Greatest signal width and shield width on `layer`, each with the other
    two sizes at their least, where the plate is PLATE_WIDTH_MAX wide."""
    rules = STACK[layer]
    metal, space = kit.rule(rules["width"]), kit.rule(rules["space"])
    width = round(PLATE_WIDTH_MAX - 2 * _beyond(kit, layer, metal, space), 2)
    steps = 0
    while metal + 2 * _beyond(kit, layer, round(metal + (steps + 1) * GRID, 3),
                              space) <= PLATE_WIDTH_MAX + 1e-9:
        steps += 1
    return {"signal width": width, "shield width": round(metal + steps * GRID, 3)}


def _region(box):
    return kdb.Region(kdb.DBox(box.x1, box.y1, box.x2, box.y2).to_itype(DBU))


def _box(start, direction, t1, t2, s1, s2):
    """Box from t1 to t2 along `direction` and s1 to s2 to its left, from `start`."""
    (x, y), (ux, uy) = start, direction
    nx, ny = -uy, ux
    return Box(x + ux * t1 + nx * s1, y + uy * t1 + ny * s1,
               x + ux * t2 + nx * s2, y + uy * t2 + ny * s2)


def _apart(first, second):
    """Greatest of the x and y gaps between two boxes, below zero on overlap."""
    return max(second.x1 - first.x2, first.x1 - second.x2,
               second.y1 - first.y2, first.y1 - second.y2)


def _points(path):
    """Corner points of a Manhattan path, straight runs joined."""
    if (not isinstance(path, (list, tuple))
            or not all(isinstance(point, (list, tuple)) and len(point) == 2 for point in path)):
        raise ParameterError(f"route path must be a list of [x, y] points in um, got {path!r}")
    if len(path) < 2:
        raise ParameterError(f"route path needs two points or more, got {len(path)}")
    points = []
    for point in path:
        for value in point:
            if (isinstance(value, bool) or not isinstance(value, numbers.Real)
                    or not math.isfinite(value)):
                raise ParameterError(f"route point {list(point)!r} must hold two finite numbers")
            on_grid("route point", value)
        points.append((float(point[0]), float(point[1])))

    corners, directions = [points[0]], []
    for k, (a, b) in enumerate(zip(points, points[1:]), 1):
        if abs(a[0] - b[0]) < 1e-9 and abs(a[1] - b[1]) < 1e-9:
            raise ParameterError(f"route point {k + 1} repeats point {k}")
        if abs(a[0] - b[0]) > 1e-9 and abs(a[1] - b[1]) > 1e-9:
            raise ParameterError(f"route segment {k} from {list(a)} to {list(b)} "
                                 "is neither horizontal nor vertical")
        direction = (int(math.copysign(1, b[0] - a[0])) if abs(b[0] - a[0]) > 1e-9 else 0,
                     int(math.copysign(1, b[1] - a[1])) if abs(b[1] - a[1]) > 1e-9 else 0)
        if directions and direction == directions[-1]:
            corners[-1] = b
            continue
        if directions and direction == (-directions[-1][0], -directions[-1][1]):
            raise ParameterError(f"route segment {k} turns back on the segment before it")
        corners.append(b)
        directions.append(direction)
    return corners, directions


class ShieldedRoute:
    """Signal wire on a Manhattan path, a shield wire beside it on each side
    and a shield plate on the layer below, shields tied to the plate by vias.

    With `landing`, the metal below at the path's first point (a Box or a
    Region in database units), the signal drops there through a via and the
    plate stops at the minimum spacing from that metal.
    """

    def __init__(self, kit, path, layer="met3", width=None, shield_width=None, gap=None,
                 landing=None):
        if not isinstance(layer, str) or layer not in STACK:
            raise ParameterError(f"route layer must be one of {', '.join(STACK)}, got {layer!r}")
        rules = STACK[layer]
        self.kit, self.layer, self.below, self.via = kit, layer, rules["below"], rules["via"]
        metal, space = kit.rule(rules["width"]), kit.rule(rules["space"])
        self.space, self.below_space = space, kit.rule(rules["below_space"])
        self.below_width = kit.rule(rules["below_width"])

        # Sizes, each first within its own bound on this layer
        greatest = bounds(kit, layer)
        full = (f"the shield plate is {PLATE_WIDTH_MAX} um wide, "
                "the most below the wide-metal spacing")
        self.width = length("signal width", metal if width is None else width, metal,
                            maximum=math.inf)
        if self.width > greatest["signal width"] + 1e-9:
            raise ParameterError(f"signal width = {width} um is above the maximum of "
                                 f"{greatest['signal width']:g} um on {layer}, where with the "
                                 f"least shield width and gap {full}")
        if abs(round(self.width / 0.01) * 0.01 - self.width) > 1e-9:
            raise ParameterError(f"signal width = {width} um must be a multiple of 0.01 um "
                                 "so that its edges stay on the grid about the path")
        self.shield_width = length("shield width", metal if shield_width is None else shield_width,
                                   metal, maximum=math.inf)
        if self.shield_width > greatest["shield width"] + 1e-9:
            raise ParameterError(f"shield width = {shield_width} um is above the maximum of "
                                 f"{greatest['shield width']:g} um on {layer}, where with the "
                                 f"least signal width and gap {full}")
        on_grid("shield width", self.shield_width)

        # The layout-rule check looks for a shield within twice the spacing of
        # the wire's edges, so a wider gap would read as no shield.
        self.gap = on_grid("shield gap", length(
            "shield gap", space if gap is None else gap, space, maximum=2 * space))

        # The three together: the plate reaches `beyond` past each edge of the wire.
        beyond = _beyond(kit, layer, self.shield_width, self.gap)
        if self.width + 2 * beyond > PLATE_WIDTH_MAX + 1e-9:
            sizes = f"shield width {self.shield_width:g} um and shield gap {self.gap:g} um"
            widest = round(PLATE_WIDTH_MAX - 2 * beyond, 2)
            if widest >= metal - 1e-9:
                raise ParameterError(f"signal width = {width} um is above the maximum of "
                                     f"{widest:g} um on {layer} with {sizes}, where {full}")
            raise ParameterError(f"{sizes} leave no room on {layer} for a signal wire: with the "
                                 f"least signal width of {metal:g} um the shield plate would be "
                                 f"{metal + 2 * beyond:.3f} um wide, above {PLATE_WIDTH_MAX} um "
                                 "where the wide-metal spacing applies")

        # Across the path
        self.cut = kit.rule(self.via)
        self.over, self.over_dir = (kit.rule(key) for key in rules["over"])
        self.under, self.under_dir = (kit.rule(key) for key in rules["under"])
        self.inner = self.width / 2 + self.gap
        self.outer = self.inner + self.shield_width
        self.tie_metal = max(self.shield_width, self.cut + 2 * self.over)
        self.tie_offset = self.inner + down((self.tie_metal - self.cut) / 2)
        self.reach = max(self.outer, self.tie_offset + self.cut + self.under)

        # Along the path
        self.points, self.directions = _points(path)
        self.runs = [abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(self.points, self.points[1:])]
        self.segment_min = 2 * self.reach + max(space, self.below_space)
        self._check_path()
        self.landing = None if landing is None else (
            _region(landing) if isinstance(landing, Box) else landing.dup()).merged()
        self.head = self._head()
        self._plan()

    # --------------------------------------------------------------------------
    # Path checks
    # --------------------------------------------------------------------------

    def _check_path(self):
        total = 0.0
        spans = []
        for k, (a, b, run) in enumerate(zip(self.points, self.points[1:], self.runs), 1):
            total += run
            if run < self.segment_min - 1e-9:
                raise ParameterError(f"route segment {k} is {run:.3f} um long, below the minimum of "
                                     f"{self.segment_min:.3f} um that keeps its shields and plate "
                                     "clear of the next segments'")
            spans.append(Box(a[0], a[1], b[0], b[1]))
        if total > MAXIMUM["route length"] + 1e-9:
            raise ParameterError(f"route length = {total:.3f} um is above the maximum of "
                                 f"{MAXIMUM['route length']} um")

        # Every shape of a segment lies within `reach` of its centre line.
        for i, first in enumerate(spans):
            for j in range(i + 2, len(spans)):
                other = spans[j]
                apart = max(other.x1 - first.x2, first.x1 - other.x2,
                            other.y1 - first.y2, first.y1 - other.y2)
                if apart < self.segment_min - 1e-9:
                    raise ParameterError(f"route segments {i + 1} and {j + 1} come within "
                                         f"{max(apart, 0):.3f} um of each other, below the "
                                         f"{self.segment_min:.3f} um that keeps their shields apart")

    # --------------------------------------------------------------------------
    # Geometry
    # --------------------------------------------------------------------------

    def _plan(self):
        half, last = self.width / 2, len(self.directions) - 1
        self.wire, plate, self.shields = [], [], []
        for k, (start, direction, run) in enumerate(zip(self.points, self.directions, self.runs)):
            head = self.head if k == 0 else self.reach
            tail = half if k == last else self.reach
            self.wire.append(_box(start, direction, -head if k == 0 else -half, run + half,
                                  -half, half))
            plate.append(_box(start, direction, -head, run + tail, -self.reach, self.reach))

            # Shields end flush with the wire at the path's ends; at a bend the
            # inner one stops short of the next wire and the outer one runs round it.
            for side in (1, -1):
                normal = (-direction[1] * side, direction[0] * side)
                if k == 0:
                    t1 = self._first_shield_start()
                elif normal == (-self.directions[k - 1][0], -self.directions[k - 1][1]):
                    t1 = self.inner
                else:
                    t1 = -self.outer
                if k == last:
                    t2 = run + half
                elif normal == self.directions[k + 1]:
                    t2 = run - self.inner
                else:
                    t2 = run + self.outer
                lateral = sorted((side * self.inner, side * self.outer))
                self.shields.append((start, direction, side, t1, t2,
                                     _box(start, direction, t1, t2, *lateral)))

        wire = kdb.Region()
        for box in self.wire:
            wire += _region(box)
        self.wire_region = wire.merged()
        band = kdb.Region()
        for box in plate:
            band += _region(box)
        band.merge()

        # Landing via, with its pads above and below
        self.window = kdb.Region()
        self.pads = []
        if self.landing is not None:
            start, direction = self.points[0], self.directions[0]
            cut = self.cut / 2
            self.landing_cut = _box(start, direction, -cut, cut, -cut, cut)
            if not (_region(self.landing_cut) - self.landing).is_empty():
                raise ParameterError(f"the route's first point {list(start)} is not on the "
                                     f"{self.below} it lands on")
            self.pads = [(self.layer, _box(start, direction, -cut - self.over_dir, cut + self.over_dir,
                                           -cut - self.over, cut + self.over)),
                         (self.below, _box(start, direction, -cut - self.under_dir,
                                           cut + self.under_dir, -cut - self.under, cut + self.under))]
            own = (self.landing + _region(self.pads[1][1])).merged()
            step = round(self.below_space / DBU)
            self.window = own.sized(step, step, 2)

        # Plate less the window, then slivers under the minimum width dropped
        plate = band - self.window
        half_step = round(self.below_width / 2 / DBU)
        plate = plate.sized(-half_step, -half_step, 2).sized(half_step, half_step, 2).merged() & plate
        if not (self.wire_region - self.window - plate).is_empty():
            raise ParameterError("the shield plate cannot cover the wire beside the landing "
                                 f"{self.below}")
        if plate.count() != 1:
            raise ParameterError(f"the landing {self.below} cuts the shield plate in pieces")
        self.plate = plate.merged()

        self.tie_cuts, self.tie_pads = self.ties()
        shields, tied = kdb.Region(), kdb.Region()
        for *_, box in self.shields:
            shields += _region(box)
        for box in self.tie_cuts:
            tied += _region(box)
        if shields.merged().not_interacting(tied).count():
            raise ParameterError("a shield has no room for a tie via; lengthen the path's segments")

    def _head(self):
        """How far the wire and plate reach back from the path's first point."""
        half = self.width / 2
        if self.landing is None:
            return half

        # A wire wider than the landing pad stops at the pad's back edge. Any
        # wire behind it would lie over the plate's window round the landing,
        # or over a strip of plate too narrow to draw.
        return min(half, self.cut / 2 + self.over_dir)

    def _first_shield_start(self):
        """Along the first segment, where the shields may start."""
        if self.landing is None:
            return -self.head
        pad = self.cut / 2 + self.over
        if self.inner - pad >= self.space - 1e-9:
            return -self.head
        return self.cut / 2 + self.over_dir + self.space

    def join(self, metal):
        """Plate widened to meet `metal` of the shield net across any gap below the spacing."""
        # Closing by just under half the spacing fills every gap below it and
        # leaves a gap of exactly the spacing open.
        step = (round(self.below_space / DBU) - 1) // 2
        both = (self.plate + metal).merged()
        closed = both.sized(step, step, 2).sized(-step, -step, 2)
        fill = (closed - both - self.window).merged().interacting(self.plate)
        self.plate = (self.plate + fill).merged()
        return self.plate

    def ties(self):
        """Via cuts from each shield down to the plate, with the shields' pads."""
        cuts, pads = [], []
        bumps = self.tie_metal > self.shield_width + 1e-9
        inset = max(self.over_dir, self.under_dir)
        cut_space = self.kit.rule(f"{self.via}_space")

        # A pad wider than its shield juts out of it, so pads keep the spacing
        # from the shield of the next segment at a bend.
        clear = self.outer + self.space + self.over_dir
        last = len(self.directions) - 1
        for k, (start, direction, side, t1, t2, _) in enumerate(self.shields):
            segment = k // 2
            run = self.runs[segment]
            low, high = t1 + inset, t2 - inset
            if bumps and segment > 0:
                low = max(low, clear)
            if bumps and segment < last:
                high = min(high, run - clear)
            for t in row(low, high, self.cut, TIE_PITCH):
                s1 = self.tie_offset
                lateral = sorted((side * s1, side * (s1 + self.cut)))
                cut = _box(start, direction, t, t + self.cut, *lateral)
                enclosed = _box(start, direction, t - self.under_dir, t + self.cut + self.under_dir,
                                lateral[0] - self.under, lateral[1] + self.under)
                if not (_region(enclosed) - self.plate).is_empty():
                    continue

                # At a bend the shields of both segments cover the corner square,
                # so a cut there may meet one placed from the other segment.
                if any(_apart(cut, other) < cut_space - 1e-9 for other in cuts):
                    continue
                cuts.append(cut)
                if bumps:
                    metal = sorted((side * self.inner, side * (self.inner + self.tie_metal)))
                    pads.append(_box(start, direction, t - self.over_dir,
                                     t + self.cut + self.over_dir, *metal))
        return cuts, pads

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def draw(self, canvas):
        for box in self.wire:
            canvas.box(self.layer, box)
        for *_, box in self.shields:
            canvas.box(self.layer, box)
        canvas.region(self.below, self.plate)
        for box in self.tie_cuts:
            canvas.box(self.via, box)
        for box in self.tie_pads:
            canvas.box(self.layer, box)
        if self.landing is not None:
            canvas.box(self.via, self.landing_cut)
            for key, box in self.pads:
                canvas.box(key, box)
        return self.plate

    def far_end(self):
        """The wire's last square, for the signal's port label."""
        x, y = self.points[-1]
        half = self.width / 2
        return Box(x - half, y - half, x + half, y + half)


# ------------------------------------------------------------------------------
# A cell's port carried out on a shielded route
# ------------------------------------------------------------------------------

class RoutedCell:
    """A drawn cell, placed as a child, with port `net` carried out on a
    shielded route whose shields are tied to the child's guard ring on `shield`.

    The path is given from the landing point, the centre of the port's label on
    the layer below the route.
    """

    def __init__(self, kit, content, content_name, path, net="D", shield="B", layer="met3",
                 width=None, shield_width=None, gap=None):
        if net == shield:
            raise ParameterError(f"the shield net must differ from the signal net {net}")
        self.sizes = {"layer": layer, "width": width, "shield_width": shield_width, "gap": gap}
        ShieldedRoute(kit, path, **self.sizes)
        self.kit, self.path = kit, path
        self.content, self.content_name = content, content_name
        self.net, self.shield = net, shield

    def layout(self, name, layout=None):
        kit = self.kit
        canvas = Canvas(name, layout)
        child = self.content.layout(self.content_name, canvas.layout)
        canvas.place(child)

        self.rings = getattr(self.content, "rings", {})
        ring = self.rings.get(self.shield)
        if ring is None:
            raise ParameterError(f"{self.content_name} has no guard ring on {self.shield} "
                                 "to tie the shields to")

        # Landing metal: the child's shapes below the route that touch the port's label
        below = STACK[self.sizes["layer"]]["below"]
        port = [box for metal, text, box in child.labels if text == self.net and metal == below]
        if not port:
            raise ParameterError(f"{self.content_name} has no {self.net} port on {below} "
                                 "for the route to land on")
        index = canvas.layout.layer(*LAYERS[below])
        metal = kdb.Region(child.cell.begin_shapes_rec(index)).merged()
        landing = metal.interacting(_region(port[0]))
        x, y = (down(value) for value in port[0].centre)
        path = [(x + px, y + py) for px, py in self.path]
        route = ShieldedRoute(kit, path, landing=landing, **self.sizes)

        # A plate on metal1 ties to the ring by overlapping it. Where it runs
        # beside a side of the ring closer than the spacing, the gap is filled.
        others = metal - landing
        if below == "met1":
            ring_metal = _region(ring.metal) - _region(ring.metal_inner)
            others = others.not_interacting(ring_metal)
            route.join(ring_metal)
        step = round(route.below_space / DBU) - 1
        if not (route.plate & others.sized(step, step, 2)).is_empty():
            raise ParameterError(f"the route's shield plate comes closer than {route.below_space} um "
                                 f"to other {below} of {self.content_name}")
        route.draw(canvas)
        self._tie(canvas, route, ring)
        self.route = route

        canvas.repeat_labels(child, skip=(self.net,))
        canvas.label(route.layer, self.net, route.far_end())
        return canvas

    def _tie(self, canvas, route, ring):
        """Plate down to the ring's metal1 wherever it crosses a side of it."""
        kit = self.kit
        if route.below == "met1":
            if (route.plate & (_region(ring.metal) - _region(ring.metal_inner))).is_empty():
                raise ParameterError(f"the shield plate does not cross the {self.shield} ring of "
                                     f"{self.content_name}, so the shields cannot be tied to it")
            return

        cut, pitch = kit.rule("via"), kit.rule("via") + kit.rule("via_space")
        over, over_dir = kit.rule("m1_over_via"), kit.rule("m1_over_via_dir")
        under, under_dir = kit.rule("m2_over_via"), kit.rule("m2_over_via_dir")
        # The cuts' metal1 is wider than the ring's, so it is set flush with
        # the ring's inner edge and juts outwards. Pads jutting inwards on two
        # sides would leave a notch below the spacing at an inner corner.
        outer, inner = ring.metal, ring.metal_inner
        sides = [(Box(outer.x1, outer.y1, outer.x2, inner.y1), "x", inner.y1 - over - cut),
                 (Box(outer.x1, inner.y2, outer.x2, outer.y2), "x", inner.y2 + over),
                 (Box(outer.x1, inner.y1, inner.x1, inner.y2), "y", inner.x1 - over - cut),
                 (Box(inner.x2, inner.y1, outer.x2, inner.y2), "y", inner.x2 + over)]
        tied = 0
        for side, along, middle in sides:
            for piece in (route.plate & _region(side)).each_merged():
                box = piece.bbox().to_dtype(DBU)
                if along == "x":
                    places = [(x, middle) for x in
                              row(box.left + under_dir, box.right - under_dir, cut, pitch)]
                    grow = (under_dir, under)
                else:
                    places = [(middle, y) for y in
                              row(box.bottom + under_dir, box.top - under_dir, cut, pitch)]
                    grow = (under, under_dir)
                cuts = [Box(x, y, x + cut, y + cut) for x, y in places]
                cuts = [box for box in cuts if (_region(box.grow(*grow)) - route.plate).is_empty()]
                if not cuts:
                    continue
                span = cuts[0].union(cuts[-1])
                if along == "x":
                    canvas.box("met1", span.grow(over_dir, over))
                else:
                    canvas.box("met1", span.grow(over, over_dir))
                for box in cuts:
                    canvas.box("via", box)
                tied += len(cuts)
        if not tied:
            raise ParameterError(f"the shield plate does not cross the {self.shield} ring of "
                                 f"{self.content_name}, so the shields cannot be tied to it")

    def spice(self, name):
        ports = subcircuit(self.content.spice(self.content_name), self.content_name)[0]
        return render("parent.spice.j2", name=name,
                      about=f"{self.content_name} with {self.net} on a shielded route",
                      ports=ports, child=self.content_name, child_ports=ports,
                      content=self.content.spice(self.content_name))
