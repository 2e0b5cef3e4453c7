# ------------------------------------------------------------------------------
# drosh/primitives.py      Transistor, guard ring and deep n-well island
# ------------------------------------------------------------------------------

import numbers

from drosh.draw import Box, Canvas, row, up
from drosh.kit import DEVICES
from drosh.spice import render


class ParameterError(ValueError):
    pass


# Two metal2 buses of 0.3 um and their via1 enclosures fit across this width.
BUS_WIDTH_MIN = 1.0

RING_WIDTH = 0.29


def _number(name, value, minimum, unit="um"):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ParameterError(f"{name} must be a number, got {value!r}")
    if value < minimum - 1e-9:
        raise ParameterError(f"{name} = {value} {unit} is below the minimum of {minimum} {unit}")
    return float(value)


def _count(name, value, minimum=1):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ParameterError(f"{name} must be a whole number, got {value!r}")
    if value < minimum:
        raise ParameterError(f"{name} = {value} is below the minimum of {minimum}")
    return int(value)


def _contacts(canvas, key, box, size, pitch, along):
    """Squares of `size` centred across `box`, stepped along its long side."""
    placed = []
    if along == "x":
        y = box.y1 + (box.height - size) / 2
        y = round(y / 0.005) * 0.005
        for x in row(box.x1, box.x2, size, pitch):
            placed.append(canvas.rect(key, x, y, x + size, y + size))
    else:
        x = box.x1 + (box.width - size) / 2
        x = round(x / 0.005) * 0.005
        for y in row(box.y1, box.y2, size, pitch):
            placed.append(canvas.rect(key, x, y, x + size, y + size))
    return placed


# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

class GuardRing:
    """Closed tap ring with contacts, local interconnect and metal1."""

    def __init__(self, kit, kind, inner, width=RING_WIDTH, net="VSS"):
        if kind not in ("ptap", "ntap"):
            raise ParameterError(f"guard ring kind must be ptap or ntap, got {kind!r}")
        minimum = kit.rule("licon") + 2 * kit.rule("diff_over_dcon_dir")
        self.kit = kit
        self.kind = kind
        self.width = _number("ring width", width, round(minimum, 3))
        if abs(round(self.width / 0.01) * 0.01 - self.width) > 1e-9:
            raise ParameterError(f"ring width = {width} um must be a multiple of 0.01 um "
                                 "so that its contacts stay on the grid")
        self.inner = inner
        self.net = net
        self.outer = inner.grow(self.width)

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
        for y1 in (outer.y1, inner.y2):
            strip = Box(outer.x1 + end, y1, outer.x2 - end, y1 + width)
            _contacts(canvas, "licon", strip, licon, pitch, "x")
        for x1 in (outer.x1, inner.x2):
            strip = Box(x1, inner.y1 + end, x1 + width, inner.y2 - end)
            _contacts(canvas, "licon", strip, licon, pitch, "y")

        li = kit.rule("li_width")
        canvas.ring("li", inner.grow(across), li)

        mcon, mpitch = kit.rule("mcon"), kit.rule("mcon") + kit.rule("mcon_space")
        for y1 in (outer.y1, inner.y2):
            strip = Box(outer.x1 + end, y1, outer.x2 - end, y1 + width)
            _contacts(canvas, "mcon", strip, mcon, mpitch, "x")
        gap = kit.rule("mcon_space")
        for x1 in (outer.x1, inner.x2):
            strip = Box(x1, inner.y1 + across + gap, x1 + width, inner.y2 - across - gap)
            _contacts(canvas, "mcon", strip, mcon, mpitch, "y")

        metal = li + 2 * kit.rule("m1_over_mcon")
        self.metal_inner = inner.grow(across - kit.rule("m1_over_mcon"))
        self.metal = canvas.ring("met1", self.metal_inner, metal)
        return self.outer

    def label_box(self):
        """A piece of the ring's metal1 on its lower side, for a port label."""
        metal = self.metal_inner
        x, _ = metal.centre
        return Box(x - 0.1, self.metal.y1, x + 0.1, metal.y1)

    def spice(self, name):
        return render("guard_ring.spice.j2", name=name, net=self.net)

    def write(self, name, gds, spice):
        canvas = Canvas(name)
        self.draw(canvas)
        if self.kind == "ntap":
            canvas.box("nwell", self.outer.grow(self.kit.rule("nwell_over_mvntap")))
        canvas.box("hvi", canvas.bbox().grow(self.kit.rule("hvi_over_tap")))
        canvas.label("met1", self.net, self.label_box())
        canvas.write(gds)
        save_text(spice, self.spice(name))


# ------------------------------------------------------------------------------
# Deep n-well island
# ------------------------------------------------------------------------------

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
        canvas.box("dnwell", self.dnwell)
        inner = self.nwell_inner
        canvas.ring("nwell", inner, self.nwell_outer.x2 - inner.x2)
        return self.outer

    def spice(self, name):
        return render("dnw_island.spice.j2", name=name, pwell=self.pwell, nwell=self.nwell,
                      device=self.content)

    def write(self, name, gds, spice):
        canvas = Canvas(name)
        if self.content is not None:
            self.content.draw(canvas)
        self.draw(canvas)
        canvas.box("hvi", canvas.bbox().grow(self.kit.rule("hvi_over_tap")))
        canvas.label("met1", self.pwell, self.pw_ring.label_box())
        canvas.label("met1", self.nwell, self.nw_ring.label_box())
        if self.content is not None:
            self.content.ports(canvas)
        canvas.write(gds)
        save_text(spice, self.spice(name))


# ------------------------------------------------------------------------------
# Transistor
# ------------------------------------------------------------------------------

class Transistor:
    """Thick-oxide 5 V MOSFET with vertical fingers and a top gate strap."""

    def __init__(self, kit, kind, w, l, fingers=1):
        if kind not in DEVICES:
            raise ParameterError(f"transistor kind must be one of {', '.join(DEVICES)}, got {kind!r}")
        self.kit = kit
        self.kind = kind
        self.model = DEVICES[kind]
        self.w = _number("finger width", w, kit.rule("gate_width_min"))
        self.l = _number("gate length", l, kit.rule("gate_length_min"))
        self.fingers = _count("finger count", fingers)
        for name, value in (("finger width", self.w), ("gate length", self.l)):
            if abs(round(value / 0.005) * 0.005 - value) > 1e-9:
                raise ParameterError(f"{name} = {value} um is off the 0.005 um grid")
        self._plan()

    def _plan(self):
        kit, w, l, n = self.kit, self.w, self.l, self.fingers
        licon = kit.rule("licon")
        self.column = licon + 2 * kit.rule("diff_over_dcon_dir")
        pitch = l + self.column
        self.diff = Box(0, 0, n * l + (n + 1) * self.column, w)
        self.gates = [Box(self.column + k * pitch, 0, self.column + k * pitch + l, w)
                      for k in range(n)]
        self.columns = [Box(k * pitch, 0, k * pitch + self.column, w) for k in range(n + 1)]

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

    def draw(self, canvas, dx=0.0, dy=0.0):
        kit, w = self.kit, self.w
        shift = lambda box: box.moved(dx, dy)
        canvas.box("diff", shift(self.diff))
        implant = "nsdm" if self.kind == "nfet" else "psdm"
        canvas.box(implant, shift(self.diff.grow(kit.rule("implant_over_diff"))))
        if self.kind == "nfet":
            canvas.box("hvntm", shift(self.diff.grow(kit.rule("hvntm_over_ndiff"))))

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
            cuts = _contacts(canvas, "licon", shift(span), licon, lpitch, "y")
            low, high = cuts[0].y1, cuts[-1].y2
            x = column.centre[0] + dx
            canvas.rect("li", x - licon / 2, low - overlap, x + licon / 2, high + overlap)
            _contacts(canvas, "mcon", Box(x - mcon / 2, low, x + mcon / 2, high), mcon, mpitch, "y")
            strip = canvas.rect("met1", x - metal / 2, dy, x + metal / 2, dy + w)
            self.strips.append(strip)

        inset = kit.rule("poly_over_pcon")
        span = Box(self.strap.x1 + inset, self.pcon_y, self.strap.x2 - inset, self.pcon_y + licon)
        cuts = _contacts(canvas, "licon", shift(span), licon, lpitch, "x")
        low, high = cuts[0].x1, cuts[-1].x2
        canvas.rect("npc", low - kit.rule("npc_over_pcon"), cuts[0].y1 - kit.rule("npc_over_pcon"),
                    high + kit.rule("npc_over_pcon"), cuts[0].y2 + kit.rule("npc_over_pcon"))
        li = canvas.rect("li", min(low - overlap, self.strap.x1 + dx), cuts[0].y1,
                         max(high + overlap, self.strap.x2 + dx), cuts[0].y2)
        _contacts(canvas, "mcon", Box(low, li.y1, high, li.y2), mcon, mpitch, "x")
        bar = shift(self.gate_bar)
        reach = kit.rule("m1_over_mcon_dir")
        self.bar = canvas.rect("met1", min(bar.x1, low - reach), bar.y1, max(bar.x2, high + reach), bar.y2)
        return shift(self.keepout)

    def spice(self, name):
        return render("transistor.spice.j2", name=name, model=self.model, w=self.w,
                      l=self.l, fingers=range(self.fingers))

    def write(self, name, gds, spice):
        kit = self.kit
        self.check_ports()
        canvas = Canvas(name)
        keepout = self.draw(canvas)
        kind = "ptap" if self.kind == "nfet" else "ntap"
        ring = GuardRing(kit, kind, keepout, net="B")
        ring.draw(canvas)
        if self.kind == "pfet":
            canvas.box("nwell", ring.outer.grow(kit.rule("nwell_over_mvntap")))
        canvas.box("hvi", canvas.bbox().grow(kit.rule("hvi_over_tap")))
        canvas.label("met1", "B", ring.label_box())
        self.ports(canvas)
        canvas.write(gds)
        save_text(spice, self.spice(name))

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
        x = strip.centre[0]
        cuts.append(canvas.rect("via", x - via / 2, y - via / 2, x + via / 2, y + via / 2))
    reach = kit.rule("m2_over_via_dir")
    return canvas.rect("met2", cuts[0].x1 - reach, y - height / 2, cuts[-1].x2 + reach, y + height / 2)


def bus_heights(w):
    """Centres of the source and drain buses across a finger of width `w`."""
    if w < BUS_WIDTH_MIN - 1e-9:
        raise ParameterError(f"finger width = {w} um is below the minimum of {BUS_WIDTH_MIN} um "
                             "that holds a source and a drain bus")
    return round(w / 4 / 0.005) * 0.005, round(3 * w / 4 / 0.005) * 0.005


def save_text(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
