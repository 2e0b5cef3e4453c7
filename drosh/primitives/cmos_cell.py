# ------------------------------------------------------------------------------
# drosh/primitives/cmos_cell.py      Rows of single-finger MOSFETs with channel routing
# ------------------------------------------------------------------------------

from drosh.draw import Box, Canvas, down, up
from drosh.primitives.common import ParameterError, length, on_grid
from drosh.primitives.guard_ring import GuardRing
from drosh.primitives.transistor import Transistor

DEVICE_KEYS = {"name", "w", "l", "d", "g", "s", "gap"}
DEVICE_NEEDS = {"name", "w", "l", "d", "g", "s"}

# Vertical metal2 is wide enough for via2's enclosure of 0.04 um on its sides.
RISER = 0.28
TRACK_PITCH = 0.7
CHANNEL_MARGIN = 0.6
# Neighbouring nfets keep their thick-oxide implants 0.7 um apart (hvntm.2).
DEVICE_GAP = 0.4

# Two high-voltage n-wells on different supplies keep 2.0 um apart (nwell.8),
# outside their rings of 0.29 um and the n-well's 0.33 um beyond each ring.
WELL_GAP = 3.3


class Mirrored:
    """Draws a device's shapes moved, and mirrored in y if asked, on a canvas.

    Every shape is returned in the device's own frame, so the device's code,
    which reads back the boxes it draws, keeps working unchanged.
    """

    def __init__(self, canvas, dx, dy, mirror):
        self.canvas, self.dx, self.dy, self.mirror = canvas, dx, dy, mirror

    def map(self, box):
        y1, y2 = (-box.y2, -box.y1) if self.mirror else (box.y1, box.y2)
        return Box(box.x1 + self.dx, y1 + self.dy, box.x2 + self.dx, y2 + self.dy)

    def box(self, key, box):
        self.canvas.box(key, self.map(box))
        return box

    def rect(self, key, x1, y1, x2, y2):
        return self.box(key, Box(x1, y1, x2, y2))


class Device:
    """One single-finger MOSFET of a row, with the nets of its terminals."""

    def __init__(self, kit, kind, values):
        if not isinstance(values, dict):
            raise ParameterError(f"every {kind} must be a table of name, w, l, d, g and s")
        unknown, missing = sorted(set(values) - DEVICE_KEYS), sorted(DEVICE_NEEDS - set(values))
        if unknown:
            raise ParameterError(f"unknown {kind} parameter {unknown[0]!r}")
        if missing:
            raise ParameterError(f"{kind} {values.get('name', '?')} misses parameter {missing[0]}")
        self.name = values["name"]
        for key in ("name", "d", "g", "s"):
            if not isinstance(values[key], str) or not values[key]:
                raise ParameterError(f"{kind} {self.name}: {key} must be a net name")
        self.kind = kind
        self.nets = {key: values[key] for key in ("d", "g", "s")}
        self.gap = on_grid("inner side", length("inner side", values.get("gap", 0.0), 0.0))
        try:
            self.device = Transistor(kit, kind, values["w"], values["l"], 1)
        except ParameterError as error:
            raise ParameterError(f"{kind} {self.name}: {error}") from None


class CmosCell:
    """nfets in a row on a p-tap ring and pfets in a row above, each supply's
    pfets in their own n-well and n-tap ring, every source on its ring, and
    drains and gates joined by metal2 risers to one metal3 track per net."""

    def __init__(self, kit, ports, nfets, pfets, ground="VSS"):
        self.kit = kit
        if not isinstance(ports, list) or not ports or not all(isinstance(p, str) for p in ports):
            raise ParameterError("ports must be a list of net names")
        if len(set(ports)) != len(ports):
            raise ParameterError("a port is named twice")
        for side, devices in (("nfet", nfets), ("pfet", pfets)):
            if not isinstance(devices, list) or not devices:
                raise ParameterError(f"the cell needs at least one {side}")
        self.ports = ports
        self.ground = ground
        self.nfets = [Device(kit, "nfet", values) for values in nfets]
        self.pfets = [Device(kit, "pfet", values) for values in pfets]
        names = [device.name for device in self.nfets + self.pfets]
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise ParameterError(f"device name {twice[0]} is given twice")

        for device in self.nfets:
            if device.nets["s"] != ground:
                raise ParameterError(f"nfet {device.name}: its source must be on {ground}, "
                                     "the p-tap ring of the row")

        # One n-well for each run of pfets on one supply
        self.groups = []
        for device in self.pfets:
            supply = device.nets["s"]
            if self.groups and self.groups[-1][0] == supply:
                self.groups[-1][1].append(device)
            elif any(group[0] == supply for group in self.groups):
                raise ParameterError(f"pfet {device.name}: the pfets on {supply} must stand "
                                     "side by side in one n-well")
            else:
                self.groups.append((supply, [device]))

        supplies = {ground} | {supply for supply, _ in self.groups}
        signals = {device.nets[key] for device in self.nfets + self.pfets for key in ("d", "g")}
        if signals & supplies:
            raise ParameterError(f"net {sorted(signals & supplies)[0]} is a supply and may not "
                                 "be a drain or gate")
        missing = sorted(set(ports) - signals - supplies)
        if missing:
            raise ParameterError(f"port {missing[0]} reaches no device")
        self.supplies = supplies

    # --------------------------------------------------------------------------
    # Placement
    # --------------------------------------------------------------------------

    def _place_row(self, devices, edge, mirror, start=0.0, gaps=()):
        """Devices left to right, their gate sides on the line y = edge."""
        kit = self.kit
        cursor, placed = start, []
        for index, item in enumerate(devices):
            cursor += item.gap + (gaps[index] if gaps else 0.0)
            keep = item.device.keepout
            dx = cursor - keep.x1
            dy = edge + keep.y2 if mirror else edge - keep.y2
            placed.append((item, dx, dy))
            cursor += keep.width + DEVICE_GAP
        return placed

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def draw(self, canvas):
        kit = self.kit
        via, via2 = kit.rule("via"), kit.rule("via2")

        # nfet row under the channel, pfet row over it, mirrored
        nrow = self._place_row(self.nfets, 0.0, mirror=False)
        gaps = []
        for index, (supply, members) in enumerate(self.groups):
            gaps += [WELL_GAP if index else 0.0] + [0.0] * (len(members) - 1)
        ordered = [device for _, members in self.groups for device in members]

        # Terminals: every drain and gate by its net, in the row's own frame
        def terminals(row, mirror):
            found = []
            for item, dx, dy in row:
                device = item.device
                frame = Mirrored(None, dx, dy, mirror)
                drain = device.columns[1]
                x = down(drain.centre[0]) + dx
                y = frame.map(Box(0, device.w / 2, 0, device.w / 2)).y1
                found.append((item.nets["d"], "via", x, y))
                bar = device.gate_bar
                gx = up(bar.x1 + kit.rule("m1_over_via_dir") + via / 2) + dx
                gy = frame.map(Box(0, bar.centre[1], 0, bar.centre[1])).y1
                found.append((item.nets["g"], "via", gx, gy))
            return found

        low = terminals(nrow, False)

        # Tracks, bottom to top, so that no riser from below crosses one from above
        probe = self._place_row(ordered, 0.0, mirror=True, gaps=gaps)
        high = terminals(probe, True)
        order = self._track_order(low, high)

        nring = GuardRing(kit, "ptap", self._inner(nrow, False), net=self.ground)
        first = nring.outer.y2 + CHANNEL_MARGIN + TRACK_PITCH / 2
        tracks = {net: first + index * TRACK_PITCH for index, net in enumerate(order)}
        top = first + (len(order) - 1) * TRACK_PITCH + TRACK_PITCH / 2 + CHANNEL_MARGIN

        # pfet rings sit above the channel with their n-wells clear of it
        well = kit.rule("nwell_over_mvntap")
        edge = top + well + GuardRing(kit, "ntap", Box(0, 0, 1, 1)).width
        prow = self._place_row(ordered, edge, mirror=True, gaps=gaps)
        high = terminals(prow, True)

        # Devices
        for row, mirror in ((nrow, False), (prow, True)):
            for item, dx, dy in row:
                item.device.draw(Mirrored(canvas, dx, dy, mirror))

        # Rings and wells
        nring.draw(canvas)
        rings = {self.ground: nring}
        for supply, members in self.groups:
            placed = [entry for entry in prow if entry[0] in members]
            ring = GuardRing(kit, "ntap", self._inner(placed, True), net=supply)
            ring.draw(canvas)
            canvas.box("nwell", ring.outer.grow(well))
            rings[supply] = ring
        self.rings = rings

        # Sources onto their rings
        for row, mirror in ((nrow, False), (prow, True)):
            for item, dx, dy in row:
                strip = Mirrored(None, dx, dy, mirror).map(item.device.columns[0])
                ring = rings[item.nets["s"]]
                metal = via + 2 * kit.rule("m1_over_via")
                x = down(strip.centre[0])
                if mirror:
                    canvas.rect("met1", x - metal / 2, strip.y1, x + metal / 2, ring.metal.y2)
                else:
                    canvas.rect("met1", x - metal / 2, ring.metal.y1, x + metal / 2, strip.y2)

        # Risers and tracks; risers of one net closer than two via2 pitches
        # share one via2 and are bridged on metal2 at the track.
        risers, landed = [], {}
        reach1, reach2 = kit.rule("m2_over_via_dir"), kit.rule("m2_over_via2_dir")
        pitch2 = via2 + kit.rule("via2_space")
        for net, _, x, y in low + high:
            track = tracks[net]
            canvas.rect("via", x - via / 2, y - via / 2, x + via / 2, y + via / 2)
            near = [other for other in landed.get(net, []) if abs(other - x) < pitch2 + 1e-9]
            if near:
                x1, x2 = min(near[0], x) - RISER / 2, max(near[0], x) + RISER / 2
                canvas.rect("met2", x1, track - via2 / 2 - reach2, x2, track + via2 / 2 + reach2)
            else:
                canvas.rect("via2", x - via2 / 2, track - via2 / 2, x + via2 / 2, track + via2 / 2)
                landed.setdefault(net, []).append(x)
            if y < track:
                riser = Box(x - RISER / 2, y - via / 2 - reach1, x + RISER / 2,
                            track + via2 / 2 + reach2)
            else:
                riser = Box(x - RISER / 2, track - via2 / 2 - reach2, x + RISER / 2,
                            y + via / 2 + reach1)
            risers.append((net, riser))
            canvas.box("met2", riser)
        self._check_risers(risers)

        height = via2 + 2 * kit.rule("m3_over_via2")
        least = up(kit.rule("m3_area") / height)
        self.tracks = {}
        for net, y in tracks.items():
            xs = [x for name, _, x, _ in low + high if name == net]
            x1, x2 = min(xs) - height / 2, max(xs) + height / 2
            if x2 - x1 < least:
                x2 = x1 + least
            self.tracks[net] = canvas.rect("met3", x1, y - height / 2, x2, y + height / 2)

        canvas.box("hvi", canvas.bbox().grow(kit.rule("hvi_over_tap")))
        return canvas.bbox()

    def _inner(self, row, mirror):
        boxes = [Mirrored(None, dx, dy, mirror).map(item.device.keepout) for item, dx, dy in row]
        inner = boxes[0]
        for box in boxes[1:]:
            inner = inner.union(box)
        return inner

    def _track_order(self, low, high):
        """Nets bottom to top: a riser from the nfets runs up to its track and
        one from the pfets down to its, so where two of different nets stand
        within a riser's reach in x the lower one's net goes first."""
        kit = self.kit
        reach = RISER + kit.rule("m2_space")
        nets = []
        for net, *_ in low + high:
            if net not in nets:
                nets.append(net)
        below = {net: set() for net in nets}
        for net_low, _, x_low, _ in low:
            for net_high, _, x_high, _ in high:
                if net_low != net_high and abs(x_low - x_high) < reach - 1e-9:
                    below[net_high].add(net_low)
        order, done = [], set()
        while len(order) < len(nets):
            ready = [net for net in nets if net not in done and below[net] <= done]
            if not ready:
                stuck = sorted(net for net in nets if net not in done)
                raise ParameterError("the risers of nets " + ", ".join(stuck) + " cross each "
                                     "other in every track order; move a device with its gap")
            order.append(ready[0])
            done.add(ready[0])
        return order

    def _check_risers(self, risers):
        space = self.kit.rule("m2_space")
        for index, (net, box) in enumerate(risers):
            for other, near in risers[index + 1:]:
                if other == net:
                    continue
                apart_x = max(near.x1 - box.x2, box.x1 - near.x2)
                apart_y = max(near.y1 - box.y2, box.y1 - near.y2)
                if apart_x < space - 1e-9 and apart_y < space - 1e-9:
                    raise ParameterError(f"metal2 risers of {net} and {other} come within "
                                         f"{space} um; move a device with its gap")

    # --------------------------------------------------------------------------
    # Views
    # --------------------------------------------------------------------------

    def layout(self, name, layout=None):
        canvas = Canvas(name, layout)
        self.draw(canvas)
        for port in self.ports:
            if port in self.rings:
                canvas.label("met1", port, self.rings[port].label_box())
            else:
                track = self.tracks[port]
                x = down(track.x1 + 0.1)
                canvas.label("met3", port, Box(x, track.y1, x + 0.3, track.y2))
        return canvas

    def spice(self, name):
        """None: the schematic of a CMOS cell is its xschem netlist."""
        return None
