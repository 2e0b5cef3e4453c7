# ------------------------------------------------------------------------------
# drosh/primitives/cmos_cell.py      Rows of single-finger MOSFETs with channel routing
# ------------------------------------------------------------------------------

from drosh.draw import Box, Canvas, down, up
from drosh.primitives.common import ParameterError, length, on_grid
from drosh.primitives.guard_ring import GuardRing
from drosh.primitives.mim_array import TRACK, MimArray
from drosh.primitives.pair_row import BUS_HEIGHT, PairRow
from drosh.primitives.poly_resistor import PolyResistor
from drosh.primitives.transistor import Transistor

DEVICE_KEYS    = {"name", "w", "l", "d", "g", "s", "gap", "well"}
DEVICE_NEEDS   = {"name", "w", "l", "d", "g", "s"}
PAIR_KEYS      = {"name", "device", "w", "l", "fingers", "a", "b", "s", "ga", "gb", "well", "gap"}
PAIR_NEEDS     = {"name", "device", "w", "l", "fingers", "a", "b", "s", "ga", "gb"}
RESISTOR_KEYS  = {"name", "p", "n", "segments", "length", "gap"}
RESISTOR_NEEDS = {"name", "p", "n", "segments", "length"}
CAPACITOR_KEYS = {"w", "l", "counts", "nets", "bottom"}

# Vertical metal2 is wide enough for via2's enclosure of 0.04 um on its sides.
RISER = 0.28
TRACK_PITCH = 0.7
CHANNEL_MARGIN = 0.6
# Neighbouring nfets keep their thick-oxide implants 0.7 um apart (hvntm.2).
DEVICE_GAP = 0.4

# Two high-voltage n-wells on different supplies keep 2.0 um apart (nwell.8),
# outside their rings of 0.29 um and the n-well's 0.33 um beyond each ring.
WELL_GAP = 3.3

# MIM array beside the nfet ring, and the metal3 tab that takes its bottom
# plate up to the top of the array
ARRAY_GAP = 2.0
TAB = 0.5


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

    def frame_y(self, y):
        """The device's own y of a canvas y."""
        return self.dy - y if self.mirror else y - self.dy

    def box(self, key, box):
        self.canvas.box(key, self.map(box))
        return box

    def rect(self, key, x1, y1, x2, y2):
        return self.box(key, Box(x1, y1, x2, y2))


class Sink:
    """Takes a drawing and keeps nothing, so that a primitive's boxes can be read first."""

    def box(self, key, box):
        return box

    def rect(self, key, x1, y1, x2, y2):
        return Box(x1, y1, x2, y2)


def _table(kind, values, keys, needs, listing):
    if not isinstance(values, dict):
        raise ParameterError(f"every {kind} must be a table of {listing}")
    unknown, missing = sorted(set(values) - keys), sorted(needs - set(values))
    if unknown:
        raise ParameterError(f"unknown {kind} parameter {unknown[0]!r}")
    if missing:
        raise ParameterError(f"{kind} {values.get('name', '?')} misses parameter {missing[0]}")
    name = values["name"]
    if not isinstance(name, str) or not name:
        raise ParameterError(f"{kind} {name!r}: name must be a name")
    return name


def _net(kind, name, values, key):
    if not isinstance(values[key], str) or not values[key]:
        raise ParameterError(f"{kind} {name}: {key} must be a net name")
    return values[key]


def _gap(values):
    return on_grid("inner side", length("inner side", values.get("gap", 0.0), 0.0))


# ------------------------------------------------------------------------------
# Row items
# ------------------------------------------------------------------------------

class Device:
    """One single-finger MOSFET of a row, with the nets of its terminals."""

    flip = False

    def __init__(self, kit, kind, values):
        self.name = _table(kind, values, DEVICE_KEYS, DEVICE_NEEDS, "name, w, l, d, g and s")
        self.kind = kind
        self.nets = {key: _net(kind, self.name, values, key) for key in ("d", "g", "s")}
        self.well = _net(kind, self.name, values, "well") if "well" in values else None
        self.gap = _gap(values)
        try:
            self.device = Transistor(kit, kind, values["w"], values["l"], 1)
        except ParameterError as error:
            raise ParameterError(f"{kind} {self.name}: {error}") from None
        self.keepout = self.device.keepout
        self.body = None

    @property
    def free_source(self):
        return self.nets["s"] != self.body

    def draw(self, frame):
        self.device.draw(frame)

    def terminals(self, kit):
        """Net, landing and point of every terminal that rises to a track, in the device's frame."""
        device, via = self.device, kit.rule("via")
        found = [(self.nets["d"], "via", down(device.columns[1].centre[0]), device.w / 2)]
        bar = device.gate_bar

        # A free source takes the left column, so the gate lands in the bar's middle.
        if self.free_source:
            found.append((self.nets["s"], "via", down(device.columns[0].centre[0]), device.w / 2))
            found.append((self.nets["g"], "via", down(bar.centre[0]), bar.centre[1]))
        else:
            found.append((self.nets["g"], "via", up(bar.x1 + kit.rule("m1_over_via_dir") + via / 2),
                          bar.centre[1]))
        return found


class Pair:
    """A matched pair of PairRow fingers, its buses brought out to risers."""

    flip = False

    def __init__(self, kit, values, ground):
        self.kit = kit
        self.name = _table("pair", values, PAIR_KEYS, PAIR_NEEDS,
                           "name, device, w, l, fingers, a, b, s, ga and gb")
        self.kind = values["device"]
        if self.kind not in ("nfet", "pfet"):
            raise ParameterError(f"pair {self.name}: device must be nfet or pfet, got {self.kind!r}")
        nets = {key: _net("pair", self.name, values, key) for key in ("a", "b", "s", "ga", "gb")}
        if len({nets["a"], nets["b"], nets["s"]}) != 3:
            raise ParameterError(f"pair {self.name}: a, b and s must be three nets")
        if nets["ga"] == nets["gb"]:
            raise ParameterError(f"pair {self.name}: ga and gb must be two nets")
        if self.kind == "nfet":
            if "well" in values:
                raise ParameterError(f"pair {self.name}: only a pfet pair takes a well; "
                                     f"nfet bodies are on the {ground} ring")
            self.body = ground
        else:
            self.body = _net("pair", self.name, values, "well") if "well" in values else nets["s"]
        self.well = self.body if self.kind == "pfet" else None
        self.nets = nets
        self.gap = _gap(values)
        try:
            self.row = PairRow(kit, self.kind, values["w"], values["l"],
                               {**nets, "body": self.body}, values["fingers"])
        except (ParameterError, TypeError) as error:
            raise ParameterError(f"pair {self.name}: {error}") from None
        self._plan()

    def _plan(self):
        """Riser of each bus, outside the buses nearer the row, and the keepout round them."""
        kit, row = self.kit, self.row
        row.draw(Sink())
        via, reach = kit.rule("via"), kit.rule("m2_over_via_dir")
        space = kit.rule("m2_space")
        gates = [x for x, _ in row.gate_points.values()]

        self.buses, self.risers = {}, {}
        nearer = []
        for net, level in sorted(row.levels.items(), key=lambda item: -item[1]):
            xs = [down(strip.centre[0]) for name, strip in row.strips if name == net]
            x1, x2 = xs[0] - via / 2 - reach, xs[-1] + via / 2 + reach
            clear = [x for x in xs if all(x + RISER / 2 + space <= a - 1e-9
                                          or x - RISER / 2 - space >= b + 1e-9 for a, b in nearer)]
            if clear:
                x = max(clear, key=lambda x: min(abs(x - gate) for gate in gates))
            else:
                x = max(b for _, b in nearer) + space + RISER / 2
                x2 = max(x2, x + RISER / 2)
            self.buses[net] = Box(x1, level - BUS_HEIGHT / 2, x2, level + BUS_HEIGHT / 2)
            self.risers[net] = (x, level)
            nearer.append((x1, x2))

        keepout = row.keepout
        for box in self.buses.values():
            keepout = keepout.union(Box(box.x1, keepout.y1, box.x2 + space, keepout.y2))
        self.keepout = keepout

    def draw(self, frame):
        kit, row = self.kit, self.row
        row.draw(frame)
        via = kit.rule("via")
        for net, strip in row.strips:
            x, y = down(strip.centre[0]), row.levels[net]
            frame.rect("via", x - via / 2, y - via / 2, x + via / 2, y + via / 2)
        for box in self.buses.values():
            frame.box("met2", box)

    def tie_dummies(self, frame, y):
        """li from each dummy's gate contact to the canvas height y, the middle of its ring's li."""
        licon = self.kit.rule("licon")
        top = frame.frame_y(y)
        for x, contact in self.row.dummy_gates:
            frame.rect("li", x - licon / 2, contact, x + licon / 2, top)

    def terminals(self, kit):
        found = [(net, "m2", x, y) for net, (x, y) in self.risers.items()]
        found += [(net, "via", x, y) for net, (x, y) in self.row.gate_points.items()]
        return found


class Resistor:
    """A PolyResistor in the nfet row, drawn upside down so that both its ends face the channel."""

    flip = True

    def __init__(self, kit, values, ground):
        self.kit = kit
        self.name = _table("resistor", values, RESISTOR_KEYS, RESISTOR_NEEDS,
                           "name, p, n, segments and length")
        self.kind = "nfet"
        self.nets = {key: _net("resistor", self.name, values, key) for key in ("p", "n")}
        if self.nets["p"] == self.nets["n"]:
            raise ParameterError(f"resistor {self.name}: p and n must be two nets")
        self.body, self.well, self.gap = ground, None, _gap(values)
        try:
            self.device = PolyResistor(kit, values["segments"], values["length"])
        except ParameterError as error:
            raise ParameterError(f"resistor {self.name}: {error}") from None
        if self.device.segments % 2:
            raise ParameterError(f"resistor {self.name}: segments = {self.device.segments} is odd; "
                                 "an even count brings both ends to the channel side")
        self.device.draw(Sink())
        self.pads = {self.nets["p"]: self.device.pads["P"], self.nets["n"]: self.device.pads["N"]}
        self.keepout = self.device.keepout

    def draw(self, frame):
        self.device.draw(frame)

    def terminals(self, kit):
        return [(net, "m2", pad.centre[0], down(pad.centre[1]))
                for net, pad in self.pads.items() if net != self.body]


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

class CmosCell:
    """nfets in a row on a p-tap ring and pfets in a row above, the pfets of each
    well in their own n-well and n-tap ring. Sources on their body's ring are
    strapped to it; every other terminal rises on metal2 to one metal3 track per
    net in the channel between the rows. Matched pairs and poly resistors stand
    in the rows, and a MIM array beside the nfet ring."""

    def __init__(self, kit, ports, nfets, pfets, pairs=(), resistors=(), capacitors=None,
                 ground="VSS"):
        self.kit = kit
        if not isinstance(ports, list) or not ports or not all(isinstance(p, str) for p in ports):
            raise ParameterError("ports must be a list of net names")
        if len(set(ports)) != len(ports):
            raise ParameterError("a port is named twice")
        for side, devices in (("nfet", nfets), ("pfet", pfets)):
            if not isinstance(devices, list) or not devices:
                raise ParameterError(f"the cell needs at least one {side}")
        for key, entries in (("pairs", pairs), ("resistors", resistors)):
            if not isinstance(entries, (list, tuple)):
                raise ParameterError(f"{key} must be a list of tables")
        self.ports = ports
        self.ground = ground

        # Items of each row
        self.nfets = [Device(kit, "nfet", values) for values in nfets]
        self.pfets = [Device(kit, "pfet", values) for values in pfets]
        self.pairs = [Pair(kit, values, ground) for values in pairs]
        self.resistors = [Resistor(kit, values, ground) for values in resistors]
        names = [item.name for item in self.nfets + self.pfets + self.pairs + self.resistors]
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise ParameterError(f"device name {twice[0]} is given twice")

        for device in self.nfets:
            if device.well is not None:
                raise ParameterError(f"nfet {device.name}: only a pfet takes a well; "
                                     f"nfet bodies are on the {ground} ring")
            device.body = ground
        for device in self.pfets:
            device.body = device.well = device.well or device.nets["s"]
            if device.well == ground:
                raise ParameterError(f"pfet {device.name}: well {ground} is the p-tap ring's net")
        for pair in self.pairs:
            if pair.well == ground:
                raise ParameterError(f"pair {pair.name}: well {ground} is the p-tap ring's net")

        # One n-well for each run of pfets on one well net; pairs join their well's
        self.groups = []
        for device in self.pfets:
            well = device.well
            if self.groups and self.groups[-1][0] == well:
                self.groups[-1][1].append(device)
            elif any(group[0] == well for group in self.groups):
                raise ParameterError(f"pfet {device.name}: the pfets on {well} must stand "
                                     "side by side in one n-well")
            else:
                self.groups.append((well, [device]))
        for pair in self.pairs:
            if pair.kind == "pfet":
                group = next((group for group in self.groups if group[0] == pair.well), None)
                if group is None:
                    self.groups.append((pair.well, [pair]))
                else:
                    group[1].append(pair)
        self.nrow_items = self.nfets + [pair for pair in self.pairs if pair.kind == "nfet"]
        self.nrow_items += self.resistors

        # Capacitors
        self.capacitors = None
        if capacitors is not None:
            if not isinstance(capacitors, dict):
                raise ParameterError("capacitors must be a table of w, l, counts, nets and bottom")
            unknown = sorted(set(capacitors) - CAPACITOR_KEYS)
            missing = sorted(CAPACITOR_KEYS - set(capacitors))
            if unknown:
                raise ParameterError(f"unknown capacitors parameter {unknown[0]!r}")
            if missing:
                raise ParameterError(f"capacitors miss parameter {missing[0]}")
            try:
                self.capacitors = MimArray(kit, **capacitors)
            except ParameterError as error:
                raise ParameterError(f"capacitors: {error}") from None

        self._check_nets()

    def _check_nets(self):
        ground, items = self.ground, self.nfets + self.pfets + self.pairs + self.resistors
        rings = {ground} | {well for well, _ in self.groups}
        supplies = rings & set(self.ports)
        self.rings_nets, self.supplies = rings, supplies

        # A supply is reached through its ring alone.
        signals = {device.nets[key] for device in self.nfets + self.pfets for key in ("d", "g")}
        if signals & supplies:
            raise ParameterError(f"net {sorted(signals & supplies)[0]} is a supply and may not "
                                 "be a drain or gate")
        for device in self.nfets + self.pfets:
            if device.free_source and device.nets["s"] in supplies:
                raise ParameterError(f"{device.kind} {device.name}: its source must be on "
                                     f"{device.body}, its own ring, or on a signal net")
        for item in self.pairs + self.resistors:
            for net, *_ in item.terminals(self.kit):
                if net in supplies:
                    kind = "pair" if isinstance(item, Pair) else "resistor"
                    raise ParameterError(f"{kind} {item.name}: net {net} is a supply and is "
                                         "reached through its ring alone")
        if self.capacitors is not None:
            for net in self.capacitors.nets + [self.capacitors.bottom]:
                if net in supplies:
                    raise ParameterError(f"capacitors: net {net} is a supply and is reached "
                                         "through its ring alone")

        # Every well must be on some terminal or port, or it floats
        used = set()
        for item in items:
            used |= {net for net, *_ in item.terminals(self.kit)}
            if isinstance(item, Device) and not item.free_source:
                used.add(item.nets["s"])
            if isinstance(item, Resistor):
                used |= set(item.nets.values())
        for well, members in self.groups:
            if well not in used | set(self.ports):
                raise ParameterError(f"{members[0].kind} {members[0].name}: well {well} is on no "
                                     "terminal or port, so its n-well would float")

        if self.capacitors is not None:
            for net in self.capacitors.nets + [self.capacitors.bottom]:
                if net not in used | set(self.ports):
                    raise ParameterError(f"capacitors: net {net} reaches no other device or port")
            used |= set(self.capacitors.nets) | {self.capacitors.bottom}

        missing = sorted(set(self.ports) - used - rings)
        if missing:
            raise ParameterError(f"port {missing[0]} reaches no device")

    # --------------------------------------------------------------------------
    # Placement
    # --------------------------------------------------------------------------

    def _place_row(self, items, edge, facing_up, gaps=()):
        """Items left to right, their channel sides on the line y = edge."""
        cursor, placed = 0.0, []
        for index, item in enumerate(items):
            cursor += item.gap + (gaps[index] if gaps else 0.0)
            keep = item.keepout
            mirror = (not facing_up) != item.flip
            dx = cursor - keep.x1
            if facing_up:
                dy = edge + keep.y1 if mirror else edge - keep.y2
            else:
                dy = edge + keep.y2 if mirror else edge - keep.y1
            placed.append((item, dx, dy, mirror))
            cursor += keep.width + DEVICE_GAP
        return placed

    def _terminals(self, row):
        found = []
        for item, dx, dy, mirror in row:
            for net, landing, x, y in item.terminals(self.kit):
                found.append((net, landing, x + dx, dy - y if mirror else dy + y))
        return found

    def _rings(self, nrow, prow):
        rings = {self.ground: GuardRing(self.kit, "ptap", self._inner(nrow), net=self.ground)}
        for well, members in self.groups:
            placed = [entry for entry in prow if entry[0] in members]
            rings[well] = GuardRing(self.kit, "ntap", self._inner(placed), net=well)
        return rings

    def _ties(self, rings, nets):
        """A via on the channel-side corner of the ring of each net that also has a track."""
        low, high = [], []
        for net in sorted(nets & set(rings)):
            ring = rings[net]
            half = ring.metal_width / 2
            x = ring.metal.x1 + half
            if net == self.ground:
                low.append((net, "tie", x, ring.metal.y2 - half))
            else:
                high.append((net, "tie", x, ring.metal.y1 + half))
        return low, high

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def draw(self, canvas):
        kit = self.kit
        via, via2 = kit.rule("via"), kit.rule("via2")

        # nfet row under the channel, pfet row over it, mirrored
        nrow = self._place_row(self.nrow_items, 0.0, facing_up=True)
        gaps = []
        for index, (_, members) in enumerate(self.groups):
            gaps += [WELL_GAP if index else 0.0] + [0.0] * (len(members) - 1)
        ordered = [item for _, members in self.groups for item in members]
        low = self._terminals(nrow)

        # Tracks, bottom to top, so that no riser from below crosses one from above
        probe = self._place_row(ordered, 0.0, facing_up=False, gaps=gaps)
        high = self._terminals(probe)
        nets = {net for net, *_ in low + high}
        if self.capacitors is not None:
            nets |= set(self.capacitors.nets) | {self.capacitors.bottom}
        tie_low, tie_high = self._ties(self._rings(nrow, probe), nets)
        order = self._track_order(low + tie_low, high + tie_high)

        nring = GuardRing(kit, "ptap", self._inner(nrow), net=self.ground)
        first = nring.outer.y2 + CHANNEL_MARGIN + TRACK_PITCH / 2
        tracks = {net: first + index * TRACK_PITCH for index, net in enumerate(order)}
        top = first + (len(order) - 1) * TRACK_PITCH + TRACK_PITCH / 2 + CHANNEL_MARGIN

        # pfet rings sit above the channel with their n-wells clear of it
        well = kit.rule("nwell_over_mvntap")
        edge = top + well + GuardRing(kit, "ntap", Box(0, 0, 1, 1)).width
        prow = self._place_row(ordered, edge, facing_up=False, gaps=gaps)
        high = self._terminals(prow)
        rings = self._rings(nrow, prow)
        tie_low, tie_high = self._ties(rings, nets)
        low, high = low + tie_low, high + tie_high

        # Devices
        frames = self.frames = {}
        for item, dx, dy, mirror in nrow + prow:
            frames[item.name] = Mirrored(canvas, dx, dy, mirror)
            item.draw(frames[item.name])

        # Rings and wells
        for net, ring in rings.items():
            ring.draw(canvas)
            if net != self.ground:
                canvas.box("nwell", ring.outer.grow(well))
        self.rings = rings

        # Sources onto their rings, away from the channel
        metal = via + 2 * kit.rule("m1_over_via")
        for item, dx, dy, mirror in nrow + prow:
            if not isinstance(item, Device) or item.free_source:
                continue
            strip = frames[item.name].map(item.device.columns[0])
            ring = rings[item.body]
            x = down(strip.centre[0])
            if mirror:
                canvas.rect("met1", x - metal / 2, strip.y1, x + metal / 2, ring.metal.y2)
            else:
                canvas.rect("met1", x - metal / 2, ring.metal.y1, x + metal / 2, strip.y2)

        # Resistor ends on their ring, and pair dummies' gates, toward the channel
        middle = (nring.width - kit.rule("licon")) / 2 + kit.rule("li_width") / 2
        for item, dx, dy, mirror in nrow + prow:
            ring, frame = rings[item.body], frames[item.name]
            facing_up = item in self.nrow_items
            if isinstance(item, Resistor):
                for net, pad in item.pads.items():
                    if net != item.body:
                        continue
                    placed = frame.map(pad)
                    if facing_up:
                        canvas.rect("met1", placed.x1, placed.y1, placed.x2, ring.metal.y2)
                    else:
                        canvas.rect("met1", placed.x1, ring.metal.y1, placed.x2, placed.y2)
            if isinstance(item, Pair):
                item.tie_dummies(frame, ring.inner.y2 + middle if facing_up
                                 else ring.inner.y1 - middle)

        # Ties of track nets to their rings
        reach1 = kit.rule("m1_over_via_dir")
        for net, landing, x, y in low + high:
            if landing == "tie":
                half = via / 2 + reach1
                canvas.rect("met1", x - half, y - half, x + half, y + half)

        # Risers and tracks; risers of one net closer than two via2 pitches
        # share one via2 and are bridged on metal2 at the track.
        risers, landed = [], {}
        reach2, reach1 = kit.rule("m2_over_via2_dir"), kit.rule("m2_over_via_dir")
        pitch2 = via2 + kit.rule("via2_space")
        for net, landing, x, y in low + high:
            track = tracks[net]
            if landing == "m2":
                near = y
            else:
                canvas.rect("via", x - via / 2, y - via / 2, x + via / 2, y + via / 2)
                near = y - via / 2 - reach1 if y < track else y + via / 2 + reach1
            near_x = [other for other in landed.get(net, []) if abs(other - x) < pitch2 + 1e-9]
            if near_x:
                x1, x2 = min(near_x[0], x) - RISER / 2, max(near_x[0], x) + RISER / 2
                canvas.rect("met2", x1, track - via2 / 2 - reach2, x2, track + via2 / 2 + reach2)
            else:
                canvas.rect("via2", x - via2 / 2, track - via2 / 2, x + via2 / 2, track + via2 / 2)
                landed.setdefault(net, []).append(x)
            if y < track:
                riser = Box(x - RISER / 2, near, x + RISER / 2, track + via2 / 2 + reach2)
            else:
                riser = Box(x - RISER / 2, track - via2 / 2 - reach2, x + RISER / 2, near)
            risers.append((net, riser))
            canvas.box("met2", riser)
        buses = [(net, frames[item.name].map(box)) for item, *_ in nrow + prow
                 if isinstance(item, Pair) for net, box in item.buses.items()]
        self._check_risers(risers + buses)

        # MIM array beside the nfet ring, its top level with the ring's, and out of hvi
        ends, hvi = {}, None
        if self.capacitors is not None:
            hvi = canvas.bbox()
            ends = self._draw_capacitors(canvas, nring, tracks)

        height = via2 + 2 * kit.rule("m3_over_via2")
        least = up(kit.rule("m3_area") / height)
        self.tracks = {}
        for net, y in tracks.items():
            xs = [x for name, _, x, _ in low + high if name == net]
            xs += [x for x in ends.get(net, [])]
            x1, x2 = min(xs) - height / 2, max(xs) + height / 2
            if net in ends:
                x2 = max(xs) + kit.rule("via3") / 2 + kit.rule("m3_over_via3_dir")
            if x2 - x1 < least:
                x2 = x1 + least
            self.tracks[net] = canvas.rect("met3", x1, y - height / 2, x2, y + height / 2)

        canvas.box("hvi", (hvi or canvas.bbox()).grow(kit.rule("hvi_over_tap")))
        return canvas.bbox()

    def _draw_capacitors(self, canvas, nring, tracks):
        """The MIM array drawn flat, each plate net brought up on metal4 to a via3 on its track."""
        kit, array = self.kit, self.capacitors
        sheet = array.draw(Sink())
        dx = nring.outer.x2 + ARRAY_GAP - sheet.x1
        dy = nring.outer.y2 - array.top
        frame = Mirrored(canvas, dx, dy, False)
        sheet = frame.map(array.draw(frame))
        top = array.top + dy

        # The bottom plate by a metal3 tab up the array's left edge
        via3, half = kit.rule("via3"), TRACK / 2
        tab = canvas.rect("met3", sheet.x1, sheet.y2 - TAB, sheet.x1 + TAB, top)
        columns = {array.bottom: (down(tab.centre[0]), top - via3 / 2 - kit.rule("m3_over_via3_dir"))}
        for net in array.nets:
            port = frame.map(array.ports[net])
            columns[net] = (port.centre[0], top - half)

        ends = {}
        for net, (x, y) in columns.items():
            track = tracks[net]
            if net == array.bottom:
                canvas.rect("via3", x - via3 / 2, y - via3 / 2, x + via3 / 2, y + via3 / 2)
            canvas.rect("via3", x - via3 / 2, track - via3 / 2, x + via3 / 2, track + via3 / 2)
            canvas.rect("met4", x - half, y - half, x + half, track + half)
            ends[net] = [x]
        self.array_box = sheet.union(Box(sheet.x1, sheet.y1, sheet.x2, top))
        return ends

    def _inner(self, row):
        boxes = [Mirrored(None, dx, dy, mirror).map(item.keepout) for item, dx, dy, mirror in row]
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

    def instances(self):
        """Every device of the drawn cell as the netlist holds it, one instance a finger,
        strip and MIM unit: (symbol, name, values, pins)."""
        found = []
        for device in self.pfets + self.nfets:
            values = {"L": device.device.l, "W": device.device.w}
            pins = {**device.nets, "b": device.body}
            found.append((device.kind, device.name, values, pins))
        for pair in self.pairs:
            for index, finger in enumerate(pair.row.fingers()):
                values = {"L": pair.row.l, "W": pair.row.w}
                pins = {"d": finger["d"], "g": finger["g"], "s": finger["s"], "b": pair.body}
                found.append((pair.kind, f"{pair.name}_{index}", values, pins))
        for resistor in self.resistors:
            first, last = resistor.nets["p"], resistor.nets["n"]
            count = resistor.device.segments
            nodes = [first] + [f"{resistor.name}_{k}" for k in range(1, count)] + [last]
            for k in range(count):
                pins = {"p": nodes[k], "m": nodes[k + 1], "b": resistor.body}
                found.append(("resistor", f"{resistor.name}_{k}", {"L": resistor.device.length}, pins))
        if self.capacitors is not None:
            array = self.capacitors
            for top, bottom, r, c in array.instances():
                found.append(("capacitor", f"C{r}_{c}", {"W": array.w, "L": array.l},
                              {"top": top, "bottom": bottom}))
        return found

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
