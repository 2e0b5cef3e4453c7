# ------------------------------------------------------------------------------
# drosh/layout_rules.py      Islands, guard rings and net shielding in the GDS
# ------------------------------------------------------------------------------

import argparse
import math
import numbers
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from drosh.kit import LAYERS, RULES


class RuleError(Exception):
    pass


# ------------------------------------------------------------------------------
# Layers, spacings and connections
# ------------------------------------------------------------------------------

METALS = ("met1", "met2", "met3", "met4")
BELOW  = {"met1": "li", "met2": "met1", "met3": "met2", "met4": "met3"}

SPACING = {
    "li":   RULES["li_space"][0],
    "met1": RULES["m1_space"][0],
    "met2": RULES["m2_space"][0],
    "met3": RULES["m3_space"][0],
    "met4": RULES["m4_space"][0],
}

LABELS = {"li": "li_label", "met1": "met1_label", "met2": "met2_label",
          "met3": "met3_label", "met4": "met4_label"}

CONDUCTORS = ("poly", "diff", "tap", "licon", "li", "mcon", "met1", "via", "met2", "via2",
              "met3", "via3", "capm", "met4")

# Diffusion conducts as source and drain only, so the gates are cut out of it
# before it joins its contacts. A via3 on a MIM top plate lands on capm and
# not on the met3 bottom plate under it, so via3 is split at capm's edge.
CONNECTIONS = (("licon", "poly"), ("licon", "sd"), ("licon", "tap"), ("licon", "li"),
               ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
               ("met2", "via2"), ("via2", "met3"), ("met3", "via3_metal"),
               ("via3_metal", "met4"), ("capm", "via3_plate"), ("via3_plate", "met4"))

GDS_HEADER = b"\x00\x06\x00\x02"
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]{0,63}")

CELL_KEYS      = {"name", "gds", "rings", "sensitive"}
CELL_NEEDS     = {"name", "gds"}
SENSITIVE_KEYS = {"net", "shields", "width", "gap"}
SENSITIVE_NEED = {"net", "shields", "width"}


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

@dataclass
class Sensitive:
    net: str
    shields: list
    width: float
    gap: float = None


@dataclass
class Entry:
    name: str
    gds: Path
    sensitive: list = field(default_factory=list)
    rings: list = field(default_factory=list)


def _keys(where, table, allowed, needed):
    if not isinstance(table, dict):
        raise RuleError(f"{where} must be a table")
    unknown, missing = sorted(set(table) - allowed), sorted(needed - set(table))
    if unknown:
        raise RuleError(f"{where}: unknown key {unknown[0]!r}")
    if missing:
        raise RuleError(f"{where}: missing key {missing[0]!r}")


def _length(where, key, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) \
            or not math.isfinite(value) or value <= 0:
        raise RuleError(f"{where}: {key} = {value!r} must be a positive length in um")
    return float(value)


def _net(where, value):
    if not isinstance(value, str) or not value:
        raise RuleError(f"{where}: {value!r} is not a net name")
    return value


def _rings(where, value):
    if not isinstance(value, list) or not value:
        raise RuleError(f"{where}: rings must be a list of one or more net names")
    names = [_net(where, name) for name in value]
    if len(set(names)) != len(names):
        raise RuleError(f"{where}: a ring net is listed twice")
    return names


def _sensitive(where, table):
    _keys(where, table, SENSITIVE_KEYS, SENSITIVE_NEED)
    net = _net(where, table["net"])
    where = f"{where} net {net}"
    shields = table["shields"]
    if not isinstance(shields, list) or not shields:
        raise RuleError(f"{where}: shields must be a list of one or more net names")
    shields = [_net(where, shield) for shield in shields]
    if net in shields:
        raise RuleError(f"{where}: a net cannot be its own shield")
    gap = _length(where, "gap", table["gap"]) if "gap" in table else None
    return Sensitive(net, shields, _length(where, "width", table["width"]), gap)


def load(path):
    """Checked cell entries of a configuration file."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"configuration {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RuleError(f"configuration {path} cannot be read: {error}") from None
    unknown = sorted(set(data) - {"cell"})
    if unknown:
        raise RuleError(f"configuration {path}: unknown key {unknown[0]!r}")
    cells = data.get("cell")
    if not isinstance(cells, list) or not cells:
        raise RuleError(f"configuration {path} needs at least one [[cell]]")

    entries, seen = [], set()
    for table in cells:
        _keys(f"{path}: [[cell]]", table, CELL_KEYS, CELL_NEEDS)
        name = table["name"]
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise RuleError(f"{path}: cell name {name!r} is not a cell name")
        if name in seen:
            raise RuleError(f"{path}: cell {name} listed twice")
        seen.add(name)
        if not isinstance(table["gds"], str) or not table["gds"]:
            raise RuleError(f"{name}: gds must be a file path")
        sensitive = table.get("sensitive", [])
        if not isinstance(sensitive, list):
            raise RuleError(f"{name}: sensitive must be a list of tables")
        nets = [_sensitive(f"{name}: sensitive", item) for item in sensitive]
        names = [item.net for item in nets]
        if len(set(names)) != len(names):
            raise RuleError(f"{name}: a sensitive net is listed twice")
        rings = _rings(f"{name}: rings", table["rings"]) if "rings" in table else []
        entries.append(Entry(name, Path(table["gds"]), nets, rings))
    return entries


# ------------------------------------------------------------------------------
# Layout access
# ------------------------------------------------------------------------------

def read(entry):
    """The layout of an entry and its checked top cell."""
    path = entry.gds
    if not path.is_file():
        raise RuleError(f"{entry.name}: GDS {path} not found")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuleError(f"{entry.name}: {path} is not a GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{entry.name}: GDS {path} cannot be read: {error}") from None
    cell = layout.cell(entry.name)
    if cell is None:
        raise RuleError(f"{entry.name}: no cell {entry.name} in {path}")
    return layout, cell


def _index(layout, key):
    return layout.layer(*LAYERS[key])


def flat(layout, cell, key):
    """Every shape of a layer under the cell, merged."""
    return kdb.Region(cell.begin_shapes_rec(_index(layout, key))).merged()


def own(layout, cell, key):
    """The shapes drawn in the cell itself, without its instances."""
    return kdb.Region(cell.shapes(_index(layout, key))).merged()


def placed(layout, cell, key):
    """The shapes of the cell's instances, without its own."""
    shapes = cell.begin_shapes_rec(_index(layout, key))
    shapes.min_depth = 1
    return kdb.Region(shapes).merged()


def um(layout, box):
    box = box.to_dtype(layout.dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"


def holes(polygon):
    """The areas enclosed by a polygon's holes."""
    inner = kdb.Region()
    for k in range(polygon.holes()):
        inner.insert(kdb.Polygon(list(polygon.each_point_hole(k))))
    return inner.merged()


# ------------------------------------------------------------------------------
# Rule 1: deep n-well islands closed by their rings
# ------------------------------------------------------------------------------

def islands(layout, cell):
    """Count of deep n-well islands and one line per open ring."""
    dnwell = flat(layout, cell, "dnwell")
    tap = flat(layout, cell, "tap")
    ptap = (tap & flat(layout, cell, "psdm")).merged()
    ntap = (tap & flat(layout, cell, "nsdm")).merged()
    diff = flat(layout, cell, "diff")
    name = cell.name
    found = []

    for well in dnwell.each():
        island = kdb.Region(well)
        place = um(layout, well.bbox())
        head = f"island not closed: cell {name}, deep n-well at {place}"

        # p-tap rings inside the well
        rings = [ring for ring in ptap.inside(island).each() if ring.holes()]
        inner = kdb.Region()
        for ring in rings:
            inner += holes(ring)
        if not rings:
            found.append(f"{head}, p-tap ring open: no closed p-tap ring inside the well")
        else:
            for shape in diff.interacting(island).not_inside(inner.merged()).each():
                found.append(f"{head}, p-tap ring open: diffusion at "
                             f"{um(layout, shape.bbox())} lies in no closed p-tap ring")

        # n-tap rings around them
        closed = [ring for ring in ntap.interacting(island).each() if ring.holes()]
        around = kdb.Region()
        for ring in closed:
            around += holes(ring)
        if not rings and not closed:
            found.append(f"{head}, n-tap ring open: no closed n-tap ring at the well")
        for ring in rings:
            if kdb.Region(ring).inside(around.merged()).is_empty():
                found.append(f"{head}, n-tap ring open: p-tap ring at "
                             f"{um(layout, ring.bbox())} lies in no closed n-tap ring")
    return dnwell.count(), found


# ------------------------------------------------------------------------------
# Nets from the GDS
# ------------------------------------------------------------------------------

class Nets:
    """Connectivity of a flattened copy of the cell, named by its labels.

    A name covers every connected piece that carries a label of that name, so
    two shields joined only outside the cell are still one shield net.
    """

    def __init__(self, layout, cell):
        self.layout = layout.dup()
        top = self.layout.cell(cell.name)
        top.flatten(True)
        self.top = top
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, top, []))
        self.layers = {key: self.l2n.make_layer(_index(self.layout, key), key)
                       for key in CONDUCTORS}
        derived = {"sd":         self.layers["diff"] - self.layers["poly"],
                   "via3_plate": self.layers["via3"] & self.layers["capm"],
                   "via3_metal": self.layers["via3"] - self.layers["capm"]}
        for key, region in derived.items():
            self.layers[key] = region
            self.l2n.register(region, key)
        for key in ("poly", "sd", "tap", "li", "met1", "met2", "met3", "capm", "met4"):
            self.l2n.connect(self.layers[key])
        for first, second in CONNECTIONS:
            self.l2n.connect(self.layers[first], self.layers[second])
        self.l2n.extract_netlist()

        # label names on the metal under each label
        self.named, self.loose = {}, []
        for metal, label in LABELS.items():
            texts = top.begin_shapes_rec(_index(self.layout, label))
            while not texts.at_end():
                shape = texts.shape()
                if shape.is_text():
                    point = (texts.trans() * shape.text.position()).to_dtype(self.layout.dbu)
                    net = self.l2n.probe_net(self.layers[metal], point)
                    if net is None:
                        self.loose.append((shape.text.string, metal, point))
                    else:
                        self.named.setdefault(shape.text.string, {})[net.cluster_id] = net
                texts.next()

    def shapes(self, name, key):
        """Every shape of the named net on a layer, in the whole hierarchy."""
        region = kdb.Region()
        for net in self.named.get(name, {}).values():
            region += self.l2n.shapes_of_net(net, self.layers[key], True)
        return region.merged()

    def names(self, piece, key):
        """Label names of the nets that a piece of a layer belongs to."""
        return sorted(name for name in self.named
                      if not self.shapes(name, key).interacting(piece).is_empty())

    def require(self, name, role):
        """A net named in the configuration must carry a label in the layout.

        A label whose metal has been cut away is a fault of the layout, which
        is reported by labels_off_metal(), so its net is checked as empty.
        """
        if name not in self.named and all(text != name for text, _, _ in self.loose):
            raise RuleError(f"{self.top.name}: {role} net {name} is named by no label on "
                            "li or metal")

    def labels_off_metal(self):
        return [f"label off metal: cell {self.top.name}, label {text} on {metal} at "
                f"({point.x:.3f}, {point.y:.3f}) um lies on no {metal}"
                for text, metal, point in self.loose]


# ------------------------------------------------------------------------------
# Rule 2: sensitive nets shielded along their length
# ------------------------------------------------------------------------------

def _uncovered(start, end, covered):
    """Parts of [start, end] outside every interval of a sorted list."""
    position = start
    for low, high in covered:
        if high <= position:
            continue
        if low > position:
            stop = min(low, end)
            if stop - position > 0.5:
                yield position, stop
        position = max(position, high)
        if position >= end:
            return
    if end - position > 0.5:
        yield position, end


def corners(wire, shields, gap):
    """Squares of side `gap` in the wire's inner corners that a shield turns.

    Square off the sides, no shield can face the last `gap` of either side
    at an inner corner, because the other arm of the wire is there; a shield
    that runs round the corner inside the square counts for both.
    """
    squares = kdb.Region()
    for polygon in wire.each():
        points = list(polygon.each_point_hull())
        turn = sum(a.x * b.y - b.x * a.y for a, b in zip(points, points[1:] + points[:1]))
        for k, corner in enumerate(points):
            before, after = points[k - 1], points[(k + 1) % len(points)]
            cross = ((corner.x - before.x) * (after.y - corner.y)
                     - (corner.y - before.y) * (after.x - corner.x))
            if cross * turn >= 0:
                continue
            back = (before.x - corner.x, before.y - corner.y)
            on = (after.x - corner.x, after.y - corner.y)
            dx = (_sign(back[0]) + _sign(on[0])) * gap
            dy = (_sign(back[1]) + _sign(on[1])) * gap
            square = kdb.Region(kdb.Box(corner, kdb.Point(corner.x + dx, corner.y + dy)))
            if not (square & shields).is_empty():
                squares += square
    return squares.sized(1)


def _sign(value):
    return (value > 0) - (value < 0)


def unshielded(wire, exempt, shields, width, gap):
    """Pieces of the wire's sides with no shield within `gap` square off the side.

    Lengths are in database units. The band reaches one unit past the gap so
    that a shield at exactly the gap counts.
    """
    exempt = exempt + corners(wire, shields, gap)
    for edge in wire.edges().each():
        if edge.length() <= width:
            continue
        pieces = kdb.Edges([edge]).outside_part(exempt).merged()
        if pieces.is_empty():
            continue

        # shields projected square onto the side
        length = edge.length()
        ux, uy = edge.dx() / length, edge.dy() / length

        def along(point):
            return (point.x - edge.p1.x) * ux + (point.y - edge.p1.y) * uy

        band = kdb.Edges([edge]).extended(0, 0, gap + 1, 0, False)
        covered = []
        for polygon in (band & shields).each():
            reach = [along(point) for point in polygon.each_point_hull()]
            covered.append((min(reach), max(reach)))
        covered.sort()

        for piece in pieces.each():
            start, end = sorted((along(piece.p1), along(piece.p2)))
            for low, high in _uncovered(start, end, covered):
                yield sorted((edge.p1.x + ux * t, edge.p1.y + uy * t) for t in (low, high))


def shielding(layout, cell, nets, item):
    """Layers checked for one sensitive net and one line per unshielded part."""
    nets.require(item.net, "sensitive")
    for shield in item.shields:
        nets.require(shield, "shield")
    dbu = layout.dbu
    names = ("net " if len(item.shields) == 1 else "nets ") + ", ".join(item.shields)
    found, checked = [], []

    for metal in METALS:
        # The top cell's metal on or next to the net's own metal in a child is
        # the port's landing, not wire, because a child's wires are not
        # checked. A via's pad on the port overhangs it by the via's enclosure
        # at most, which is less than the metal spacing.
        drawn = nets.shapes(item.net, metal)
        step = round(SPACING[metal] / dbu)
        port = (placed(layout, cell, metal) & drawn).sized(step)
        wire = (own(layout, cell, metal) & drawn - port).merged()
        if wire.is_empty():
            continue
        below = BELOW[metal]
        exempt = nets.shapes(item.net, below).sized(round(SPACING[below] / dbu)) + port
        under, beside = kdb.Region(), kdb.Region()
        for shield in item.shields:
            under += nets.shapes(shield, below)
            beside += nets.shapes(shield, metal)
        if item.gap is None:
            gap, why = 2 * SPACING[metal], f"default gap, twice the {metal} spacing"
        else:
            gap, why = item.gap, "gap of the entry"
        head = f"not shielded: cell {cell.name}, net {item.net}, {metal}"

        # shields below
        for part in (wire - exempt - under.merged()).merged().each():
            found.append(f"{head}, below, {um(layout, part.bbox())} lies over no {below} "
                         f"of {names}")

        # shields beside
        sides = unshielded(wire, exempt, beside.merged(), round(item.width / dbu), round(gap / dbu))
        for (x1, y1), (x2, y2) in sides:
            found.append(f"{head}, beside, side from ({x1 * dbu:.3f}, {y1 * dbu:.3f}) to "
                         f"({x2 * dbu:.3f}, {y2 * dbu:.3f}) um has no {metal} of {names} "
                         f"within {gap:g} um ({why})")
        checked.append(f"{metal} with gap {gap:g} um ({why})")

    if not checked:
        raise RuleError(f"{cell.name}: sensitive net {item.net} has no metal wire drawn in "
                        "the top cell itself, so nothing of it can be checked")
    return checked, found


# ------------------------------------------------------------------------------
# Rule 3: every tap ring closed round the diffusion
# ------------------------------------------------------------------------------

def _suits_well(piece, nwell, psdm, nsdm):
    """A p-tap wholly outside n-well or an n-tap wholly inside it."""
    ptap = (piece - psdm).is_empty() and (piece & nwell).is_empty()
    ntap = (piece - nsdm).is_empty() and (piece - nwell).is_empty()
    return ptap or ntap


def _owner(nets, piece):
    names = nets.names(piece, "tap")
    return "net " + ", ".join(names) + ", tap" if names else "unlabelled tap"


def guard_rings(layout, cell, nets, names):
    """Count of tap rings and one line per ring that is open, empty or missing.

    Rings are found by their geometry: every merged piece of tap is a guard
    ring, whatever net it is on, and is judged on its own. Each must be closed,
    suit its well and hold diffusion other than its own or a poly resistor body
    (poly under the poly.res marker), every diffusion must
    lie in a closed ring, and every listed net must reach a tap through its
    label.
    """
    nwell = flat(layout, cell, "nwell")
    psdm, nsdm = flat(layout, cell, "psdm"), flat(layout, cell, "nsdm")
    diff, tap = flat(layout, cell, "diff"), flat(layout, cell, "tap")
    resistor = flat(layout, cell, "poly") & flat(layout, cell, "polyres")
    found, guarded = [], kdb.Region()
    head = f"guard ring open: cell {cell.name}"

    for ring in tap.each():
        place = um(layout, ring.bbox())
        piece = kdb.Region(ring)
        if not ring.holes():
            found.append(f"{head}, {_owner(nets, piece)} at {place} is not closed")
            continue
        if not _suits_well(piece, nwell, psdm, nsdm):
            found.append(f"{head}, {_owner(nets, piece)} ring at {place} is neither a p-tap "
                         "outside n-well nor an n-tap inside n-well")
            continue
        inner = holes(ring)
        if (diff + (tap - piece) + resistor).merged().inside(inner).is_empty():
            found.append(f"guard ring empty: cell {cell.name}, {_owner(nets, piece)} ring at "
                         f"{place} holds no diffusion or poly resistor, and a ring is drawn "
                         "only around one")
            continue
        guarded += inner

    for name in names:
        if nets.shapes(name, "tap").is_empty():
            found.append(f"{head}, net {name}, no tap is connected to a label of {name}")

    for shape in diff.not_inside(guarded.merged()).each():
        found.append(f"{head}, diffusion at {um(layout, shape.bbox())} lies in no closed "
                     "tap ring")
    return tap.count(), found


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def check(entry):
    """Violation lines and the summary line of one cell."""
    layout, cell = read(entry)
    count, found = islands(layout, cell)
    parts = [f"{count} deep n-well island" + ("" if count == 1 else "s")]
    nets = Nets(layout, cell)
    found += nets.labels_off_metal()
    rings, lines = guard_rings(layout, cell, nets, entry.rings)
    found += lines
    part = f"{rings} tap ring" + ("" if rings == 1 else "s")
    if entry.rings:
        part += " with " + _listed(entry.rings) + " among their nets"
    parts.append(part)
    if entry.sensitive:
        for item in entry.sensitive:
            checked, lines = shielding(layout, cell, nets, item)
            found += lines
            parts.append(f"net {item.net} on " + ", ".join(checked))
    else:
        parts.append("no sensitive net")
    state = "clean" if not found else f"{len(found)} violation" + ("" if len(found) == 1 else "s")
    return found, f"{entry.name}: {state}, " + ", ".join(parts)


def _listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m drosh.layout_rules")
    parser.add_argument("config", help="cells to check (TOML)")
    args = parser.parse_args(argv)
    try:
        entries = load(args.config)
    except RuleError as error:
        print(f"drosh.layout_rules: {error}", file=sys.stderr)
        return 2

    # Every cell is checked, so one unreadable cell still leaves the others' results.
    failed, violated = False, False
    for entry in entries:
        try:
            found, summary = check(entry)
        except RuleError as error:
            print(f"drosh.layout_rules: {error}", file=sys.stderr)
            failed = True
            continue
        except RuntimeError as error:
            print(f"drosh.layout_rules: {entry.name}: cannot be checked: {error}", file=sys.stderr)
            failed = True
            continue
        for line in found:
            print(line)
        print(summary)
        violated = violated or bool(found)
    if failed:
        return 2
    return 1 if violated else 0


if __name__ == "__main__":
    sys.exit(main())
