# ------------------------------------------------------------------------------
# drosh/primitives/pair_row.py      Interleaved finger row of a matched pair
# ------------------------------------------------------------------------------

from drosh.draw import Box, down, up
from drosh.kit import DEVICES
from drosh.primitives.common import (ParameterError, contacts, draw_diffusion, finger_grid,
                                     finger_sizes)

# Metal2 buses under the row, nearest first: shared terminal, then A, then B.
BUS_HEIGHT = 0.3
BUS_GAP    = 0.14
BUS_FIRST  = 0.35

# Gate buses of metal1 above the row: A on the contact row, B one level up.
GATE_BUS   = 0.26
GATE_BUS_LENGTH = 0.4


def pattern(count):
    """Device of each active finger, A B B A A B B A ..., for `count` each."""
    return ["A" if k % 4 in (0, 3) else "B" for k in range(2 * count)]


class PairRow:
    """Two devices A and B interleaved in one diffusion, sharing terminal S.

    Each finger lies between a column of its own terminal and a column of S,
    so neighbouring fingers of A and B meet only on S. One dummy finger at
    each end repeats the column beside it, so its drain and source are one
    net, and its gate goes to the body net.
    """

    def __init__(self, kit, kind, w, l, nets, fingers=1):
        if not isinstance(kind, str) or kind not in DEVICES:
            raise ParameterError(f"pair kind must be one of {', '.join(DEVICES)}, got {kind!r}")
        missing = sorted({"a", "s", "b", "ga", "gb", "body"} - set(nets))
        if missing:
            raise ParameterError(f"pair row needs a net for {missing[0]}")
        self.kit, self.kind, self.model, self.nets = kit, kind, DEVICES[kind], dict(nets)
        self.w, self.l, self.count = finger_sizes(kit, w, l, fingers)
        self._plan()

    # --------------------------------------------------------------------------
    # Fingers and columns
    # --------------------------------------------------------------------------

    def _plan(self):
        kit, w, l, nets = self.kit, self.w, self.l, self.nets
        order = pattern(self.count)
        own = {"A": nets["a"], "B": nets["b"]}

        # column nets from the left, then a dummy column at each end
        columns = [own[order[0]]]
        for k, device in enumerate(order):
            last = k == len(order) - 1
            after = own[device] if last or order[k + 1] == device else nets["s"]
            columns.append(after)
        columns = [columns[0]] + columns + [columns[-1]]
        self.column_nets = columns
        self.devices = ["dummy"] + order + ["dummy"]

        self.column, self.diff, self.gates, self.columns = finger_grid(kit, w, l, len(self.devices))

        # gate contacts, then the two gate bus levels
        licon = kit.rule("licon")
        self.pcon_y = w + kit.rule("pcon_pdiff_space")
        self.bus_a_y = self.pcon_y + licon / 2
        self.bus_b_y = up(self.bus_a_y + GATE_BUS + kit.rule("m1_space"))
        bus_top = self.bus_b_y + GATE_BUS / 2
        riser_top = self.bus_b_y + licon / 2

        # source and drain buses under the row
        self.levels = {}
        y = -BUS_FIRST
        for key in ("s", "a", "b"):
            self.levels[nets[key]] = y
            y = down(y - BUS_HEIGHT - BUS_GAP)
        lowest = min(self.levels.values()) - kit.rule("via") / 2 - kit.rule("m1_over_via_dir")

        # The ring's metal1 sits 0.03 um outside its inner box.
        side = up(kit.rule("mvndiff_ptap_space") + 0.005)
        ring_metal = kit.rule("m1_over_mcon")
        top = up(max(bus_top + kit.rule("m1_space"), riser_top + kit.rule("li_space"))
                 - ring_metal + 0.05)
        bottom = down(lowest - kit.rule("m1_space") + ring_metal - 0.05)
        self.keepout = Box(-side, bottom, self.diff.x2 + side, top)

    def fingers(self):
        """Gate, own and shared net with the junction shares of each finger.

        A column between two fingers is split equally between them, as
        Magic extracts it, and every perimeter includes the gate edge.
        """
        area = self.column * self.w
        perimeter = 2 * (self.column + self.w)
        last = len(self.devices)
        shares = [1 if k in (0, last) else 2 for k in range(last + 1)]
        nets, result = self.nets, []
        for k, device in enumerate(self.devices):
            left, right = self.column_nets[k], self.column_nets[k + 1]
            if device == "dummy":
                drain, source, gate = left, right, nets["body"]
                d, s = k, k + 1
            else:
                shared_left = left == nets["s"]
                drain, source = (right, left) if shared_left else (left, right)
                d, s = (k + 1, k) if shared_left else (k, k + 1)
                gate = nets["ga"] if device == "A" else nets["gb"]
            result.append({"device": device, "d": drain, "g": gate, "s": source,
                           "ad": area / shares[d], "pd": perimeter / shares[d],
                           "as": area / shares[s], "ps": perimeter / shares[s]})
        return result

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def draw(self, canvas, dx=0.0, dy=0.0):
        kit, w = self.kit, self.w
        shift = lambda box: box.moved(dx, dy)
        draw_diffusion(canvas, kit, self.kind, shift(self.diff))

        licon, lpitch = kit.rule("licon"), kit.rule("licon") + kit.rule("licon_space")
        mcon = kit.rule("mcon")
        via = kit.rule("via")
        overlap = kit.rule("li_over_con_dir")
        strip_width = via + 2 * kit.rule("m1_over_via")

        # source and drain columns down to their buses
        self.strips = []
        edge = kit.rule("diff_over_dcon_dir")
        for column, net in zip(self.columns, self.column_nets):
            span = Box(column.x1, edge, column.x2, w - edge)
            cuts = contacts(canvas, "licon", shift(span), licon, lpitch, "y")
            low, high = cuts[0].y1, cuts[-1].y2
            x = column.centre[0] + dx
            canvas.rect("li", x - licon / 2, low - overlap, x + licon / 2, high + overlap)
            contacts(canvas, "mcon", Box(x - mcon / 2, low, x + mcon / 2, high),
                     mcon, mcon + kit.rule("mcon_space"), "y")
            level = self.levels[net] + dy
            bottom = level - via / 2 - kit.rule("m1_over_via_dir")
            self.strips.append((net, canvas.rect("met1", x - strip_width / 2, bottom,
                                                 x + strip_width / 2, dy + w)))

        # gate fingers with one contact each
        endcap = kit.rule("poly_over_gate")
        pcon_y = self.pcon_y + dy
        top = pcon_y + licon + kit.rule("poly_over_pcon")
        centres = []
        for gate in self.gates:
            canvas.box("poly", shift(Box(gate.x1, -endcap, gate.x2, top - dy)))
            x = down(gate.centre[0] + dx)
            centres.append(x)
            canvas.rect("licon", x - licon / 2, pcon_y, x + licon / 2, pcon_y + licon)
            canvas.rect("li", x - licon / 2 - overlap, pcon_y, x + licon / 2 + overlap,
                        pcon_y + licon)
        npc = kit.rule("npc_over_pcon")
        canvas.rect("npc", centres[0] - licon / 2 - npc, pcon_y - npc,
                    centres[-1] + licon / 2 + npc, pcon_y + licon + npc)

        # gate buses: A on the contacts, B through li risers
        self.gate_buses, self.gate_points = {}, {}
        for device, key, level in (("A", "ga", self.bus_a_y), ("B", "gb", self.bus_b_y)):
            xs = [x for x, d in zip(centres, self.devices) if d == device]
            y = level + dy
            for x in xs:
                if device == "B":
                    canvas.rect("li", x - licon / 2, pcon_y, x + licon / 2, y + mcon / 2)
                canvas.rect("mcon", x - mcon / 2, y - mcon / 2, x + mcon / 2, y + mcon / 2)
            x1 = min(xs[0] - GATE_BUS_LENGTH / 2, xs[0] - mcon / 2 - kit.rule("m1_over_mcon_dir"))
            x2 = max(xs[-1] + GATE_BUS_LENGTH / 2, xs[-1] + mcon / 2 + kit.rule("m1_over_mcon_dir"))
            bus = canvas.rect("met1", x1, y - GATE_BUS / 2, x2, y + GATE_BUS / 2)
            self.gate_buses[self.nets[key]] = bus
            point = xs[0] if device == "A" else xs[-1]
            self.gate_points[self.nets[key]] = (point, y)

        self.dummy_gates = [(centres[0], pcon_y), (centres[-1], pcon_y)]
        return shift(self.keepout)

    def tie_dummies(self, canvas, ring):
        """li from each dummy gate contact into the middle of the body ring's li."""
        licon = self.kit.rule("licon")
        middle = (ring.width - licon) / 2 + self.kit.rule("li_width") / 2
        left, right = ring.inner.x1 - middle, ring.inner.x2 + middle
        for (x, y), end in zip(self.dummy_gates, (down(left), up(right))):
            canvas.rect("li", min(x, end), y, max(x, end), y + licon)
