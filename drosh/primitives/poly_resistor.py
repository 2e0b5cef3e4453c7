# ------------------------------------------------------------------------------
# drosh/primitives/poly_resistor.py      Serpentine p+ poly resistor in a p-tap ring
# ------------------------------------------------------------------------------

from drosh.draw import Box, Canvas, down, row, up
from drosh.kit import XPOLY
from drosh.primitives.common import ParameterError, count, on_grid
from drosh.primitives.common import length as bounded
from drosh.primitives.guard_ring import RING_WIDTH, GuardRing
from drosh.spice import render


class PolyResistor:
    """Strips of res_xhigh_po_0p35 side by side, joined in series at alternate ends.

    Each strip is one device: a body of `length` um under the poly.res marker
    and a contact head at each end, a 0.19 x 2 um licon slot under li. Magic
    takes the head back 0.08 um into the marker (li.5) and extracts l as the
    marker's length, so `length` is the l of every instance in the netlist.
    Heads are joined on li, the first strip's lower head and the last strip's
    free head carry the ports `nets` on metal2 pads, and a closed p-tap ring on
    `body`, the substrate under the strips and the devices' b terminal, stands
    round them.
    """

    def __init__(self, kit, segments, length, nets=("P", "N"), body="B", width=RING_WIDTH):
        self.kit = kit
        self.model = XPOLY
        self.segments = count("segment count", segments)
        self.w = kit.rule("xpoly_width")

        # Magic's xpc takes li.5 back into each end of the marker, and what is
        # left of the body must still be P+ poly.1a wide.
        self.margin = kit.rule("li_over_con_dir")
        least = round(self.w + 2 * self.margin, 3)
        self.length = on_grid("resistor length", bounded("resistor length", length, least))

        if not isinstance(nets, (list, tuple)) or not all(isinstance(net, str) for net in nets):
            raise ParameterError(f"nets must be a list of two net names, got {nets!r}")
        if len(nets) != 2:
            raise ParameterError(f"{len(nets)} nets given for the resistor's two ends")
        if not isinstance(body, str):
            raise ParameterError(f"body must be a net name, got {body!r}")
        if len({*nets, body}) != 3:
            raise ParameterError(f"nets {list(nets)} and body {body!r} must all differ")
        self.nets, self.body = list(nets), body
        GuardRing(kit, "ptap", Box(0, 0, 1, 1), width, body)
        self.width = width
        self._plan()

    # --------------------------------------------------------------------------
    # Plan
    # --------------------------------------------------------------------------

    def _plan(self):
        kit, w, l = self.kit, self.w, self.length
        self.head = kit.rule("xpc_length") - self.margin
        self.pitch = w + kit.rule("xpoly_space")
        self.strips = [Box(k * self.pitch, -self.head, k * self.pitch + w, l + self.head)
                       for k in range(self.segments)]
        self.poly = Box(0, -self.head, self.strips[-1].x2, l + self.head)

        # The ring keeps poly.9 from the poly, and psdm.1 between its psdm,
        # which reaches inside its tap, and the resistor's.
        needed = [kit.rule("xpoly_diff_space"),
                  kit.rule("psdm_space") + kit.rule("implant_over_diff") + kit.rule("psdm_over_xpoly")]
        urpm = self._urpm()
        needed.append(max(self.poly.x1 - urpm.x1, self.poly.y1 - urpm.y1))
        self.clearance = up(max(needed))
        self.keepout = self.poly.grow(self.clearance)

    def _urpm(self):
        """urpm round the strips, at least urpm.1a wide."""
        kit = self.kit
        box = self.poly.grow(kit.rule("urpm_over_xpoly"))
        short = kit.rule("urpm_width") - box.width
        if short > 0:
            box = box.grow(up(short / 2), 0)
        return box

    def ends(self, k):
        """Lower and upper head of strip k, each as its li box."""
        strip, l, margin = self.strips[k], self.length, self.margin
        return (Box(strip.x1, strip.y1, strip.x2, margin),
                Box(strip.x1, l - margin, strip.x2, strip.y2))

    def path(self):
        """The head of each strip that the current enters by and the one it leaves by.

        The current enters strip 0 at its lower end and each strip at the end
        where the one before it left, so odd strips run downwards.
        """
        return [(0, 1) if k % 2 == 0 else (1, 0) for k in range(self.segments)]

    def nodes(self):
        """Net of each end of every strip, in the order of the path: P, 1, 2, ..., N."""
        first, last = self.nets
        names = [first] + [str(k) for k in range(1, self.segments)] + [last]
        return [(names[k], names[k + 1]) for k in range(self.segments)]

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def draw(self, canvas, dx=0.0, dy=0.0):
        """Strips, heads, links and port pads; the keepout box, which the ring stands round."""
        kit, l = self.kit, self.length
        shift = lambda box: box.moved(dx, dy)
        slot_w = kit.rule("xpc_width") - 2 * self.margin
        slot_l = kit.rule("xpc_length") - 2 * self.margin

        for k, strip in enumerate(self.strips):
            canvas.box("poly", shift(strip))
            canvas.box("polyres", shift(Box(strip.x1, 0, strip.x2, l)))
            x = strip.x1 + self.margin
            canvas.rect("licon", x + dx, -slot_l + dy, x + slot_w + dx, dy)
            canvas.rect("licon", x + dx, l + dy, x + slot_w + dx, l + slot_l + dy)
            for end in self.ends(k):
                canvas.box("li", shift(end))

        canvas.box("psdm", shift(self.poly.grow(kit.rule("psdm_over_xpoly"))))
        canvas.box("npc", shift(self.poly.grow(kit.rule("npc_over_xpoly"))))
        canvas.box("urpm", shift(self._urpm()))

        # Links on li: the upper heads of strips 0 and 1, the lower of 1 and 2, ...
        for k, (_, leave) in enumerate(self.path()[:-1]):
            a, b = self.ends(k)[leave], self.ends(k + 1)[leave]
            canvas.box("li", shift(a.union(b)))

        # Port pads on the two free heads
        enter, leave = self.path()[0][0], self.path()[-1][1]
        self.pads = {self.nets[0]: self._pad(canvas, shift(self.ends(0)[enter])),
                     self.nets[1]: self._pad(canvas, shift(self.ends(self.segments - 1)[leave]))}
        return shift(self.keepout)

    def _pad(self, canvas, head):
        """mcon, metal1, via and a metal2 pad over one head's li; the metal2 pad."""
        kit = self.kit
        x = head.centre[0]
        mcon, mpitch = kit.rule("mcon"), kit.rule("mcon") + kit.rule("mcon_space")
        reach = kit.rule("m1_over_mcon_dir")
        for y in row(head.y1 + reach, head.y2 - reach, mcon, mpitch):
            canvas.rect("mcon", down(x - mcon / 2), y, down(x - mcon / 2) + mcon, y + mcon)
        metal = kit.rule("via") + 2 * kit.rule("m1_over_via")
        left = down(x - metal / 2)
        canvas.rect("met1", left, head.y1, left + metal, head.y2)

        via, vpitch = kit.rule("via"), kit.rule("via") + kit.rule("via_space")
        reach = max(kit.rule("m1_over_via_dir"), kit.rule("m2_over_via_dir"))
        cuts = row(head.y1 + reach, head.y2 - reach, via, vpitch)
        cut = down(x - via / 2)
        for y in cuts:
            canvas.rect("via", cut, y, cut + via, y + via)
        return canvas.rect("met2", left, cuts[0] - kit.rule("m2_over_via_dir"),
                           left + metal, cuts[-1] + via + kit.rule("m2_over_via_dir"))

    def layout(self, name, layout=None):
        kit = self.kit
        canvas = Canvas(name, layout)
        keepout = self.draw(canvas)
        ring = GuardRing(kit, "ptap", keepout, self.width, self.body)
        ring.draw(canvas)
        self.ring = ring
        self.rings = {self.body: ring}
        self.outline = ring.outer
        canvas.box("hvi", canvas.bbox().grow(kit.rule("hvi_over_tap")))
        self.ports = {net: ("met2", box) for net, box in self.pads.items()}
        self.ports[self.body] = ("met1", ring.label_box())
        for net, (metal, box) in self.ports.items():
            canvas.label(metal, net, box)
        return canvas

    # --------------------------------------------------------------------------
    # Views
    # --------------------------------------------------------------------------

    def squares(self):
        """Squares of one strip's body, as the kit's model counts them."""
        return self.length / self.w

    def spice(self, name):
        return render("poly_resistor.spice.j2", name=name, device=self)
