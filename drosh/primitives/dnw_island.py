# ------------------------------------------------------------------------------
# drosh/primitives/dnw_island.py      Isolated p-well in deep n-well
# ------------------------------------------------------------------------------

from drosh.draw import Box, Canvas
from drosh.primitives.common import ParameterError
from drosh.primitives.guard_ring import RING_WIDTH, GuardRing
from drosh.spice import render

# The pfet's n-well reaches this far into the island's n-well ring, so the two
# merge into one well and no deep n-well spacing applies between them.
NWELL_MERGE = 0.1

# Substrate ring clearance from the n-wells: diff/tap.20 less diff/tap.19 leaves
# 0.43 um, taken up to 0.45 um.
VSS_RING_GAP = 0.45


class DnwIsland:
    """Isolated p-well in deep n-well, p-tap ring inside, n-well ring around."""

    def __init__(self, kit, inner=None, width=RING_WIDTH, pwell="PW", nwell="NW", content=None):
        self.kit = kit
        self.content = content
        if content is not None:
            inner = content.keepout
        if inner is None:
            raise ParameterError("deep n-well island needs an inner box or a transistor inside")
        self.pw_ring = GuardRing(kit, "ptap", inner, width, pwell)
        ptap = self.pw_ring.outer
        self.nwell_inner = ptap.grow(kit.rule("ptap_nwell_space"))
        self.nw_ring = GuardRing(kit, "ntap", ptap.grow(kit.rule("nwell_mvdiff_ptap_space")),
                                 width, nwell)
        dnwell = self.nwell_inner.grow(kit.rule("nwell_over_dnwell_in"))
        self.nwell_outer = dnwell.grow(kit.rule("nwell_over_dnwell_out"))
        needed = self.nw_ring.outer.grow(kit.rule("nwell_over_mvntap"))
        if needed.x2 > self.nwell_outer.x2:
            self.nwell_outer = needed
            dnwell = needed.grow(-kit.rule("nwell_over_dnwell_out"))
        self.dnwell = dnwell
        if min(dnwell.width, dnwell.height) < kit.rule("dnwell_width") - 1e-9:
            raise ParameterError("deep n-well island is narrower than the deep n-well minimum width")
        self.pwell, self.nwell = pwell, nwell
        self.outer = self.nwell_outer

    def draw(self, canvas):
        self.pw_ring.draw(canvas)
        self.nw_ring.draw(canvas)
        return self.draw_wells(canvas)

    def draw_wells(self, canvas):
        canvas.box("dnwell", self.dnwell)
        inner = self.nwell_inner
        canvas.ring("nwell", inner, self.nwell_outer.x2 - inner.x2)
        return self.outer

    def spice(self, name):
        return render("dnw_island.spice.j2", name=name, pwell=self.pwell, nwell=self.nwell,
                      device=self.content)

    def layout(self, name, layout=None):
        canvas = Canvas(name, layout)
        if self.content is not None:
            self.content.draw(canvas)
        self.draw(canvas)
        self.rings = {self.pwell: self.pw_ring, self.nwell: self.nw_ring}
        canvas.box("hvi", canvas.bbox().grow(self.kit.rule("hvi_over_tap")))
        canvas.label("met1", self.pwell, self.pw_ring.label_box())
        canvas.label("met1", self.nwell, self.nw_ring.label_box())
        if self.content is not None:
            self.content.ports(canvas)
        return canvas


def pfet_beside(canvas, kit, island, pfet):
    """pfet to the right of a drawn island, in an n-well merged with the island's
    ring, and a substrate ring on VSS round both; returns the pfet's ring and
    keepout and the substrate ring."""
    reach = kit.rule("nwell_over_mvntap")
    ring_x1 = island.nwell_outer.x2 - NWELL_MERGE + reach
    offset = ring_x1 + RING_WIDTH - pfet.keepout.x1
    keepout = pfet.draw(canvas, dx=offset)
    ring = GuardRing(kit, "ntap", keepout, net="NW")
    ring.draw(canvas)
    well = ring.outer.grow(reach)
    canvas.box("nwell", Box(island.nwell_outer.x2 - NWELL_MERGE, well.y1, well.x2, well.y2))

    wells = island.nwell_outer.union(well)
    substrate = GuardRing(kit, "ptap", wells.grow(VSS_RING_GAP), net="VSS")
    substrate.draw(canvas)
    canvas.box("hvi", substrate.outer.grow(kit.rule("hvi_over_tap")))
    return ring, keepout, substrate


def label_rings(canvas, island, substrate):
    """Labels PW, NW and VSS on the island's rings and the substrate ring; returns the rings by net."""
    rings = {"PW": island.pw_ring, "NW": island.nw_ring, "VSS": substrate}
    for net, ring in rings.items():
        canvas.label("met1", net, ring.label_box())
    return rings
