# ------------------------------------------------------------------------------
# drosh/primitives/transistor.py      Thick-oxide MOSFET with fingers and strap
# ------------------------------------------------------------------------------

from drosh.draw import Box, Canvas, down, up
from drosh.kit import DEVICES
from drosh.primitives.common import (ParameterError, contacts, draw_diffusion, finger_grid,
                                     finger_sizes)
from drosh.primitives.guard_ring import GuardRing
from drosh.spice import render

# Two metal2 buses of 0.3 um and their via1 enclosures fit across this width.
BUS_WIDTH_MIN = 1.0


class Transistor:
    """Thick-oxide 5 V MOSFET with vertical fingers and a top gate strap."""

    def __init__(self, kit, kind, w, l, fingers=1):
        if not isinstance(kind, str) or kind not in DEVICES:
            raise ParameterError(f"transistor kind must be one of {', '.join(DEVICES)}, got {kind!r}")
        self.kit = kit
        self.kind = kind
        self.model = DEVICES[kind]
        self.w, self.l, self.fingers = finger_sizes(kit, w, l, fingers)
        self._plan()

    def _plan(self):
        kit, w, l, n = self.kit, self.w, self.l, self.fingers
        licon = kit.rule("licon")
        self.column, self.diff, self.gates, self.columns = finger_grid(kit, w, l, n)

        space = kit.rule("pcon_pdiff_space")
        self.pcon_y = w + space
        enclose = kit.rule("poly_over_pcon_dir")
        self.strap = Box(self.gates[0].x1, self.pcon_y - enclose,
                         self.gates[-1].x2, self.pcon_y + licon + enclose)
        bar = kit.rule("via") + 2 * kit.rule("m1_over_via")
        middle = self.pcon_y + licon / 2
        self.gate_bar = Box(self.strap.x1, middle - bar / 2, self.strap.x2, middle + bar / 2)

        # Taps keep licon.9 from the strap contacts and diff/tap.15b from the
        # diffusion; the pfet's n-tap takes the nfet's larger spacing too.
        side = up(kit.rule("mvndiff_ptap_space") + 0.005)
        top = up(self.pcon_y + licon + kit.rule("pcon_pdiff_space") - w + 0.005)
        self.keepout = Box(-side, -side, self.diff.x2 + side, w + top)

    # --------------------------------------------------------------------------
    # Junction geometry
    # --------------------------------------------------------------------------

    def junctions(self):
        """Drain and source area and perimeter of each finger, in um2 and um.

        Finger k lies between columns k and k + 1; the odd column is its drain.
        A column between two fingers is split equally between them, as Magic
        extracts it, and every perimeter includes the gate edge.
        """
        area = self.column * self.w
        perimeter = 2 * (self.column + self.w)
        last = self.fingers
        shares = [1 if k in (0, last) else 2 for k in range(last + 1)]
        fingers = []
        for k in range(last):
            drain, source = (k + 1, k) if k % 2 == 0 else (k, k + 1)
            fingers.append({"ad": area / shares[drain], "pd": perimeter / shares[drain],
                            "as": area / shares[source], "ps": perimeter / shares[source]})
        return fingers

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def draw(self, canvas, dx=0.0, dy=0.0):
        kit, w = self.kit, self.w
        shift = lambda box: box.moved(dx, dy)
        draw_diffusion(canvas, kit, self.kind, shift(self.diff))

        endcap = kit.rule("poly_over_gate")
        for gate in self.gates:
            canvas.box("poly", shift(Box(gate.x1, -endcap, gate.x2, self.strap.y1)))
        canvas.box("poly", shift(self.strap))

        licon, lpitch = kit.rule("licon"), kit.rule("licon") + kit.rule("licon_space")
        mcon, mpitch = kit.rule("mcon"), kit.rule("mcon") + kit.rule("mcon_space")
        edge = kit.rule("diff_over_dcon_dir")
        overlap = kit.rule("li_over_con_dir")
        metal = kit.rule("via") + 2 * kit.rule("m1_over_via")
        self.strips = []
        for column in self.columns:
            span = Box(column.x1, edge, column.x2, w - edge)
            cuts = contacts(canvas, "licon", shift(span), licon, lpitch, "y")
            low, high = cuts[0].y1, cuts[-1].y2
            x = column.centre[0] + dx
            canvas.rect("li", x - licon / 2, low - overlap, x + licon / 2, high + overlap)
            contacts(canvas, "mcon", Box(x - mcon / 2, low, x + mcon / 2, high), mcon, mpitch, "y")
            strip = canvas.rect("met1", x - metal / 2, dy, x + metal / 2, dy + w)
            self.strips.append(strip)

        inset = kit.rule("poly_over_pcon")
        span = Box(self.strap.x1 + inset, self.pcon_y, self.strap.x2 - inset, self.pcon_y + licon)
        cuts = contacts(canvas, "licon", shift(span), licon, lpitch, "x")
        low, high = cuts[0].x1, cuts[-1].x2
        canvas.rect("npc", low - kit.rule("npc_over_pcon"), cuts[0].y1 - kit.rule("npc_over_pcon"),
                    high + kit.rule("npc_over_pcon"), cuts[0].y2 + kit.rule("npc_over_pcon"))
        li = canvas.rect("li", min(low - overlap, self.strap.x1 + dx), cuts[0].y1,
                         max(high + overlap, self.strap.x2 + dx), cuts[0].y2)
        contacts(canvas, "mcon", Box(low, li.y1, high, li.y2), mcon, mpitch, "x")
        bar = shift(self.gate_bar)
        reach = kit.rule("m1_over_mcon_dir")
        self.bar = canvas.rect("met1", min(bar.x1, low - reach), bar.y1, max(bar.x2, high + reach), bar.y2)
        return shift(self.keepout)

    def gate_point(self):
        """A grid point on the gate bar's centre line, for a via."""
        x, y = self.bar.centre
        return down(x), down(y)

    # --------------------------------------------------------------------------
    # Views
    # --------------------------------------------------------------------------

    def spice(self, name):
        return render("transistor.spice.j2", name=name, device=self)

    def layout(self, name, layout=None):
        kit = self.kit
        self.check_ports()
        canvas = Canvas(name, layout)
        keepout = self.draw(canvas)
        kind = "ptap" if self.kind == "nfet" else "ntap"
        ring = GuardRing(kit, kind, keepout, net="B")
        ring.draw(canvas)
        self.rings = {"B": ring}
        if self.kind == "pfet":
            canvas.box("nwell", ring.outer.grow(kit.rule("nwell_over_mvntap")))
        canvas.box("hvi", canvas.bbox().grow(kit.rule("hvi_over_tap")))
        canvas.label("met1", "B", ring.label_box())
        self.ports(canvas)
        return canvas

    def check_ports(self):
        if self.fingers > 1:
            bus_heights(self.w)

    def ports(self, canvas):
        """Gate, source and drain ports, with buses over several fingers."""
        kit = self.kit
        canvas.label("met1", "G", self.bar)
        if self.fingers == 1:
            canvas.label("met1", "S", self.strips[0])
            canvas.label("met1", "D", self.strips[1])
        else:
            low, high = bus_heights(self.w)
            canvas.label("met2", "S", bus(canvas, kit, self.strips[0::2], low))
            canvas.label("met2", "D", bus(canvas, kit, self.strips[1::2], high))


def bus(canvas, kit, strips, y, height=0.3):
    """Metal2 bus at centre height `y`, with one via1 on each metal1 strip."""
    via = kit.rule("via")
    cuts = []
    for strip in strips:
        x = down(strip.centre[0])
        cuts.append(canvas.rect("via", x - via / 2, y - via / 2, x + via / 2, y + via / 2))
    reach = kit.rule("m2_over_via_dir")
    return canvas.rect("met2", cuts[0].x1 - reach, y - height / 2, cuts[-1].x2 + reach, y + height / 2)


def bus_heights(w):
    """Centres of the source and drain buses across a finger of width `w`."""
    if w < BUS_WIDTH_MIN - 1e-9:
        raise ParameterError(f"finger width = {w} um is below the minimum of {BUS_WIDTH_MIN} um "
                             "that holds a source and a drain bus")
    return down(w / 4), down(3 * w / 4)
