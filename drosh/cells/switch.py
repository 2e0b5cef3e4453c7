# ------------------------------------------------------------------------------
# drosh/cells/switch.py      Transmission-gate switch with driven wells
# ------------------------------------------------------------------------------

from drosh.draw import Box, Canvas, down
from drosh.primitives import DnwIsland, ParameterError, Transistor, bus, bus_heights
from drosh.primitives.dnw_island import label_rings, pfet_beside
from drosh.spice import render

GATE_EXIT = 0.5
PORT = 0.3


class SwitchCell:
    """nfet in a deep n-well island beside a pfet, in parallel from A to B."""

    def __init__(self, kit, nfet, pfet):
        self.kit = kit
        devices = {}
        for side, values in (("nfet", nfet), ("pfet", pfet)):
            try:
                devices[side] = Transistor(kit, side, **values)
            except TypeError as error:
                raise ParameterError(f"switch transistor parameters: {error}") from None
            except ParameterError as error:
                raise ParameterError(f"{side} {error}") from None
        self.nfet, self.pfet = devices["nfet"], devices["pfet"]
        if abs(self.nfet.w - self.pfet.w) > 1e-9:
            raise ParameterError("the switch's nfet and pfet need the same finger width "
                                 "so that their buses line up")
        bus_heights(self.nfet.w)

    def draw(self, canvas):
        kit, nfet, pfet = self.kit, self.nfet, self.pfet

        # nfet and its island
        island = DnwIsland(kit, nfet.draw(canvas))
        island.draw(canvas)

        # pfet in an n-well merged with the island's ring, substrate ring round both
        _, keepout, substrate = pfet_beside(canvas, kit, island, pfet)

        # source and drain buses
        low, high = bus_heights(nfet.w)
        bus_a = bus(canvas, kit, nfet.strips[0::2] + pfet.strips[0::2], low)
        bus_b = bus(canvas, kit, nfet.strips[1::2] + pfet.strips[1::2], high)

        # gates out through the top
        top = substrate.outer.y2 + GATE_EXIT
        gates = {}
        via = kit.rule("via")
        for port, device in (("GN", nfet), ("GP", pfet)):
            x, y = device.gate_point()
            canvas.rect("via", x - via / 2, y - via / 2, x + via / 2, y + via / 2)
            low = y - via / 2 - kit.rule("m2_over_via_dir")
            canvas.rect("met2", x - PORT / 2, low, x + PORT / 2, top)
            gates[port] = Box(x - PORT / 2, top - PORT, x + PORT / 2, top)

        # ports
        middle = down((island.nwell_outer.x2 + keepout.x1) / 2)
        canvas.label("met2", "A", Box(middle - PORT / 2, bus_a.y1, middle + PORT / 2, bus_a.y2))
        canvas.label("met2", "B", Box(middle - PORT / 2, bus_b.y1, middle + PORT / 2, bus_b.y2))
        for port, box in gates.items():
            canvas.label("met2", port, box)
        self.island, self.substrate = island, substrate
        self.rings = label_rings(canvas, island, substrate)

    def spice(self, name):
        return render("switch.spice.j2", name=name, nfet=self.nfet, pfet=self.pfet)

    def layout(self, name, layout=None):
        canvas = Canvas(name, layout)
        self.draw(canvas)
        return canvas
