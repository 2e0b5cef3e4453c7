# ------------------------------------------------------------------------------
# drosh/primitives/switch_pair.py      Q1 and Q2 interleaved in one island
# ------------------------------------------------------------------------------

from drosh.draw import Box, Canvas, down
from drosh.primitives.common import ParameterError
from drosh.primitives.dnw_island import DnwIsland, label_rings, pfet_beside
from drosh.primitives.pair_row import BUS_HEIGHT, PairRow
from drosh.spice import render

GATE_EXIT = 0.5
PORT      = 0.3

PORTS = ("IN", "M", "RC", "G1N", "G1P", "G2N", "G2P", "PW", "NW", "VSS")


class SwitchPair:
    """Two transmission gates, Q1 from IN to M and Q2 from M to RC.

    The nfets of both share one row in one deep n-well island and the pfets
    one row in n-well; each row interleaves the two switches with a dummy
    finger at both ends.
    """

    def __init__(self, kit, nfet, pfet):
        self.kit = kit
        rows = {}
        for side, values, body in (("nfet", nfet, "PW"), ("pfet", pfet, "NW")):
            if not isinstance(values, dict):
                raise ParameterError(f"switch pair {side} must be a table of w, l and fingers")
            suffix = "N" if side == "nfet" else "P"
            nets = {"a": "IN", "s": "M", "b": "RC", "ga": f"G1{suffix}", "gb": f"G2{suffix}",
                    "body": body}
            try:
                rows[side] = PairRow(kit, side, nets=nets, **values)
            except TypeError as error:
                raise ParameterError(f"switch pair {side} parameters: {error}") from None
            except ParameterError as error:
                raise ParameterError(f"{side} {error}") from None
        self.nfet, self.pfet = rows["nfet"], rows["pfet"]
        if abs(self.nfet.w - self.pfet.w) > 1e-9:
            raise ParameterError("the switch pair's nfet and pfet need the same finger width "
                                 "so that their buses line up")

    def draw(self, canvas):
        kit, nfet, pfet = self.kit, self.nfet, self.pfet

        # nfet row and its island
        island = DnwIsland(kit, nfet.draw(canvas))
        island.draw(canvas)
        nfet.tie_dummies(canvas, island.pw_ring)

        # pfet row in an n-well merged with the island's ring, substrate ring round both
        ring, keepout, substrate = pfet_beside(canvas, kit, island, pfet)
        pfet.tie_dummies(canvas, ring)

        # source and drain buses across both rows
        via = kit.rule("via")
        reach2 = kit.rule("m2_over_via_dir")
        buses = {}
        for net, level in nfet.levels.items():
            strips = [strip for name, strip in nfet.strips + pfet.strips if name == net]
            for strip in strips:
                x = down(strip.centre[0])
                canvas.rect("via", x - via / 2, level - via / 2, x + via / 2, level + via / 2)
            x1 = down(strips[0].centre[0]) - via / 2 - reach2
            x2 = down(strips[-1].centre[0]) + via / 2 + reach2
            buses[net] = canvas.rect("met2", x1, level - BUS_HEIGHT / 2, x2, level + BUS_HEIGHT / 2)

        # gates out through the top
        top = substrate.outer.y2 + GATE_EXIT
        gates = {}
        for row in (nfet, pfet):
            for net, (x, y) in row.gate_points.items():
                canvas.rect("via", x - via / 2, y - via / 2, x + via / 2, y + via / 2)
                canvas.rect("met2", x - PORT / 2, y - via / 2 - reach2, x + PORT / 2, top)
                gates[net] = Box(x - PORT / 2, top - PORT, x + PORT / 2, top)

        # ports
        middle = down((island.nwell_outer.x2 + keepout.x1) / 2)
        for net, bus in buses.items():
            canvas.label("met2", net, Box(middle - PORT / 2, bus.y1, middle + PORT / 2, bus.y2))
        for net, box in gates.items():
            canvas.label("met2", net, box)
        self.island, self.substrate = island, substrate
        self.rings = label_rings(canvas, island, substrate)

    def spice(self, name):
        return render("switch_pair.spice.j2", name=name, ports=" ".join(PORTS),
                      rows=(self.nfet, self.pfet))

    def layout(self, name, layout=None):
        canvas = Canvas(name, layout)
        self.draw(canvas)
        return canvas
