# ------------------------------------------------------------------------------
# drosh/primitives/guard_ring.py      Closed tap ring on a named net
# ------------------------------------------------------------------------------

import klayout.db as kdb

from drosh.draw import DBU, Box, Canvas, down, up
from drosh.kit import LAYERS
from drosh.netlist import subcircuit
from drosh.primitives.common import ParameterError, contacts, length
from drosh.spice import render

RING_WIDTH = 0.29

# An n-tap ring drawn alone fills its inside with n-well. Magic's full rules
# check nwell.4 ("All nwells must contain metal-connected N+ taps") one square
# of 314.56 um at a time, 16 times its 19.66 um halo (rdl.6), with the squares'
# edges at 157.28 um plus multiples of 314.56 um, and they count a tap contact
# only if it lies less than 49.495 um from the square (measured: 49.49 um
# passes). A square inside the well and farther than that from every contact
# is marked, though the ring taps the well. The contacts lie (width - licon) / 2
# outside the inner box, so at the worst place such a square fits once both
# inner sides reach 314.56 + 2 x 49.495 + 0.17 um less the ring width, and one
# grid step less passes wherever the ring lies. doc/primitives.md gives the runs.
NTAP_WELL_SIDE = 413.715


class GuardRing:
    """Closed tap ring with contacts, local interconnect and metal1."""

    def __init__(self, kit, kind, inner, width=RING_WIDTH, net="VSS"):
        if kind not in ("ptap", "ntap"):
            raise ParameterError(f"guard ring kind must be ptap or ntap, got {kind!r}")
        minimum = kit.rule("licon") + 2 * kit.rule("diff_over_dcon_dir")
        self.kit = kit
        self.kind = kind
        self.width = length("ring width", width, round(minimum, 3))
        if abs(round(self.width / 0.01) * 0.01 - self.width) > 1e-9:
            raise ParameterError(f"ring width = {width} um must be a multiple of 0.01 um "
                                 "so that its contacts stay on the grid")
        self.inner = inner
        self.net = net
        self.outer = inner.grow(self.width)
        across = (self.width - kit.rule("licon")) / 2
        self.metal_inner = inner.grow(across - kit.rule("m1_over_mcon"))
        self.metal_width = kit.rule("li_width") + 2 * kit.rule("m1_over_mcon")
        self.metal = self.metal_inner.grow(self.metal_width)

    def draw(self, canvas):
        kit, width, inner = self.kit, self.width, self.inner
        implant = "psdm" if self.kind == "ptap" else "nsdm"
        overlap = kit.rule("implant_over_diff")
        canvas.ring("tap", inner, width)
        canvas.ring(implant, inner.grow(-overlap), width + 2 * overlap)

        licon, pitch = kit.rule("licon"), kit.rule("licon") + kit.rule("licon_space")
        across = (width - licon) / 2
        end = kit.rule("tap_over_tcon_dir")
        outer = self.outer

        # The lower and upper rows run through the corners, where the local
        # interconnect and metal1 rings end on the ring's centre line, so
        # their first and last cuts keep those ends' enclosures as well as
        # the tap's.
        corner = max(end, across + kit.rule("li_over_con_dir"))
        for y1 in (outer.y1, inner.y2):
            strip = Box(outer.x1 + corner, y1, outer.x2 - corner, y1 + width)
            contacts(canvas, "licon", strip, licon, pitch, "x")
        for x1 in (outer.x1, inner.x2):
            strip = Box(x1, inner.y1 + end, x1 + width, inner.y2 - end)
            contacts(canvas, "licon", strip, licon, pitch, "y")

        li = kit.rule("li_width")
        canvas.ring("li", inner.grow(across), li)

        mcon, mpitch = kit.rule("mcon"), kit.rule("mcon") + kit.rule("mcon_space")
        corner = across + kit.rule("m1_over_mcon_dir") - kit.rule("m1_over_mcon")
        for y1 in (outer.y1, inner.y2):
            strip = Box(outer.x1 + corner, y1, outer.x2 - corner, y1 + width)
            contacts(canvas, "mcon", strip, mcon, mpitch, "x")
        gap = kit.rule("mcon_space")
        for x1 in (outer.x1, inner.x2):
            strip = Box(x1, inner.y1 + across + gap, x1 + width, inner.y2 - across - gap)
            contacts(canvas, "mcon", strip, mcon, mpitch, "y")

        canvas.ring("met1", self.metal_inner, self.metal_width)
        return self.outer

    def check_well(self):
        """An n-tap ring's n-well, drawn over its whole inside, must be narrow enough for
        Magic's nwell.4 check to see the ring's taps from every square it checks."""
        side = min(self.inner.width, self.inner.height)
        bound = round(NTAP_WELL_SIDE - self.width, 3)
        if side > bound + 1e-9:
            raise ParameterError(f"inner side = {side:g} um is above the maximum of {bound:g} um "
                                 f"for an n-tap ring {self.width:g} um wide ({NTAP_WELL_SIDE:g} um "
                                 "less the width), past which Magic's nwell.4 check finds no tap "
                                 "in the middle of its n-well")

    def label_box(self):
        """A piece of the ring's metal1 on its lower side, for a port label."""
        metal = self.metal_inner
        x = down(metal.centre[0])
        return Box(x - 0.1, self.metal.y1, x + 0.1, metal.y1)

    def spice(self, name):
        return render("guard_ring.spice.j2", name=name, net=self.net)

    def layout(self, name, layout=None):
        if self.kind == "ntap":
            self.check_well()
        canvas = Canvas(name, layout)
        self.draw(canvas)
        self.rings = {self.net: self}
        if self.kind == "ntap":
            canvas.box("nwell", self.outer.grow(self.kit.rule("nwell_over_mvntap")))
        canvas.box("hvi", canvas.bbox().grow(self.kit.rule("hvi_over_tap")))
        canvas.label("met1", self.net, self.label_box())
        return canvas


class RingAround:
    """P-tap ring around another drawn cell, which is placed as a child."""

    def __init__(self, kit, content, content_name, kind="ptap", width=RING_WIDTH, net="VSS"):
        if kind != "ptap":
            raise ParameterError(f"a ring around a cell must be a ptap ring, got {kind!r}; an ntap "
                                 "ring there would need its own n-well, spaced from the content's")
        GuardRing(kit, kind, Box(0, 0, 1, 1), width, net)
        self.kit = kit
        self.content, self.content_name = content, content_name
        self.width, self.net = width, net

    def clearance(self, child):
        """Ring's distance from the content's drawn extent, over every spacing it must keep."""
        kit = self.kit
        needed = [kit.rule("mvndiff_ptap_space")]

        # An n-well holds its n-tap at least diff/tap.19 inside its edge, and the
        # p-tap keeps diff/tap.20 from that n-tap.
        if child.extent(["nwell", "dnwell"]) is not None:
            needed.append(kit.rule("ptap_nwell_space"))
            needed.append(kit.rule("nwell_mvdiff_ptap_space") - kit.rule("nwell_over_mvntap"))

        # The ring's psdm reaches inside its tap, and must keep psdm.1 from the
        # child's psdm, which may lie at the child's edge or some way inside it.
        implant = child.extent(["psdm"])
        if implant is not None:
            extent = child.extent()
            inset = min(implant.x1 - extent.x1, implant.y1 - extent.y1,
                        extent.x2 - implant.x2, extent.y2 - implant.y2)
            needed.append(kit.rule("psdm_space") + kit.rule("implant_over_diff") - inset)
        return up(max(needed))

    def substrate_nets(self, child):
        """Nets of the child's p-tap rings that lie outside every deep n-well."""
        wells = _shapes(child, "dnwell")
        nets, known = set(), kdb.Region()
        for net, ring in _every_ring(self.content):
            tap = _region(ring.outer) - _region(ring.inner)
            if ring.kind == "ptap" and not (tap - wells).is_empty():
                nets.add(net)
                known += tap

        # A p-tap that no ring of the child accounts for has no known net.
        taps = _shapes(child, "tap") & _shapes(child, "psdm")
        if not (taps - wells - known).is_empty():
            raise ParameterError(f"{self.content_name} has a substrate tap on no known net, "
                                 f"so a p-tap ring on {self.net} around it could short to it")
        return nets

    def layout(self, name, layout=None):
        kit = self.kit
        canvas = Canvas(name, layout)
        child = self.content.layout(self.content_name, canvas.layout)
        canvas.place(child)

        # The ring's hvi covers the content, so the content must be thick-oxide
        # already: a thin device under it would turn into another device.
        diffusion, marker = child.extent(["diff", "tap"]), child.extent(["hvi"])
        if diffusion is not None and (marker is None or not _inside(diffusion, marker)):
            raise ParameterError(f"{self.content_name} has diffusion outside hvi, "
                                 "and a ring around it would cover that with hvi")

        # The new ring taps the substrate as well, so any other net there would
        # be shorted to the child's through it.
        others = sorted(self.substrate_nets(child) - {self.net})
        if others:
            raise ParameterError(f"{self.content_name} taps the substrate on {', '.join(others)}, "
                                 f"so a p-tap ring on {self.net} around it would short "
                                 f"{self.net} to {', '.join(others)}")

        ring = GuardRing(kit, "ptap", child.extent().grow(self.clearance(child)), self.width, self.net)
        ring.draw(canvas)
        self.ring = ring
        self.rings = {**getattr(self.content, "rings", {}), self.net: ring}
        canvas.box("hvi", ring.outer.grow(kit.rule("hvi_over_tap")).union(child.bbox()))
        canvas.repeat_labels(child)
        canvas.label("met1", self.net, ring.label_box())
        return canvas

    def ports(self):
        inner = subcircuit(self.content.spice(self.content_name), self.content_name)[0]
        return inner, inner + ([self.net] if self.net not in inner else [])

    def spice(self, name):
        inner, ports = self.ports()
        return render("parent.spice.j2", name=name, about=f"{self.net} ring around {self.content_name}",
                      ports=ports, child=self.content_name, child_ports=inner,
                      content=self.content.spice(self.content_name))


def _every_ring(cell):
    """Net and ring of every guard ring of a cell and of the cells placed in it."""
    found = list(getattr(cell, "rings", {}).items())
    inner = getattr(cell, "content", None)
    return found + (_every_ring(inner) if inner is not None else [])


def _region(box):
    return kdb.Region(kdb.DBox(box.x1, box.y1, box.x2, box.y2).to_itype(DBU))


def _shapes(canvas, key):
    index = canvas.layout.find_layer(*LAYERS[key])
    return kdb.Region() if index is None else kdb.Region(canvas.cell.begin_shapes_rec(index))


def _inside(box, outer):
    return (box.x1 >= outer.x1 - 1e-9 and box.y1 >= outer.y1 - 1e-9
            and box.x2 <= outer.x2 + 1e-9 and box.y2 <= outer.y2 + 1e-9)
