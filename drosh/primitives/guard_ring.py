# ------------------------------------------------------------------------------
# drosh/primitives/guard_ring.py      Closed tap ring on a named net
# ------------------------------------------------------------------------------

from drosh.draw import Box, Canvas, down
from drosh.primitives.common import ParameterError, contacts, length
from drosh.spice import render

RING_WIDTH = 0.29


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

    def label_box(self):
        """A piece of the ring's metal1 on its lower side, for a port label."""
        metal = self.metal_inner
        x = down(metal.centre[0])
        return Box(x - 0.1, metal.y1 - self.metal_width, x + 0.1, metal.y1)

    def spice(self, name):
        return render("guard_ring.spice.j2", name=name, net=self.net)

    def layout(self, name):
        canvas = Canvas(name)
        self.draw(canvas)
        if self.kind == "ntap":
            canvas.box("nwell", self.outer.grow(self.kit.rule("nwell_over_mvntap")))
        canvas.box("hvi", canvas.bbox().grow(self.kit.rule("hvi_over_tap")))
        canvas.label("met1", self.net, self.label_box())
        return canvas
