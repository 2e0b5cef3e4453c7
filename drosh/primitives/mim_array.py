# ------------------------------------------------------------------------------
# drosh/primitives/mim_array.py      Common-centroid MIM capacitor array with dummies
# ------------------------------------------------------------------------------

import math

from drosh.draw import Box, Canvas, down, row, up
from drosh.kit import MIM
from drosh.primitives.common import ParameterError, count, length, on_grid
from drosh.spice import render

# Metal4 track and pad width: one via3 and its metal4 enclosure
TRACK = 0.33

# Metal3 trunk height: one via3 and its metal3 enclosure in one direction
TRUNK = 0.38

# The trunks of different capacitors run side by side, so they stand 1.2 um
# apart rather than met3.2's 0.3 um; in Magic's extraction of mim_a2_b6 that
# takes the coupling between its two capacitors from 1.9 to 1.3 fF.
TRUNK_SPACE = 1.2

# Metal4 port stub above the last trunk
PORT = 0.5


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

def grid_shape(counts):
    """Rows and columns of the inner grid: fewest spare places, then squarest.

    A capacitor with an odd count needs the centre place, so the grid is then
    odd by odd. Columns run from the row count to twice it and one more.
    """
    total = sum(counts)
    odd = any(n % 2 for n in counts)
    best = None
    for rows in range(1, math.isqrt(total) + 2):
        for columns in range(rows, 2 * rows + 2):
            places = rows * columns
            if places < total or (odd and places % 2 == 0):
                continue
            key = (places - total, columns - rows)
            if best is None or key < best[0]:
                best = (key, rows, columns)
    return best[1], best[2]


def common_centroid(counts, rows, columns):
    """Capacitor index of every place of the inner grid, None for a dummy.

    Places are taken in pairs that are point-symmetric about the grid centre,
    so every capacitor's centroid is the centre. The pairs go out from the
    centre and each goes to the capacitor furthest behind its share, the
    smaller one on a tie, so that every capacitor spreads over near and far
    places whatever the order of the counts. Spare pairs at the rim, and the
    centre when no count is odd, are dummies.
    """
    odd = [k for k, n in enumerate(counts) if n % 2]
    if len(odd) > 1:
        listed = " and ".join(str(counts[k]) for k in odd)
        raise ParameterError(f"unit counts {listed} are odd: a point-symmetric pattern has one "
                             "centre place, so at most one capacitor may have an odd count")
    places = rows * columns
    if places < sum(counts) or (odd and places % 2 == 0):
        raise ParameterError(f"a {rows} x {columns} grid cannot hold unit counts {counts} "
                             "point-symmetrically")

    pattern = [[None] * columns for _ in range(rows)]
    if odd:
        pattern[rows // 2][columns // 2] = odd[0]

    # Pairs, nearest the centre first
    pairs = []
    for r in range(rows):
        for c in range(columns):
            mate = (rows - 1 - r, columns - 1 - c)
            if (r, c) < mate:
                pairs.append(((r, c), mate))
    pairs.sort(key=lambda pair: ((2 * pair[0][0] - rows + 1) ** 2
                                 + (2 * pair[0][1] - columns + 1) ** 2, pair[0]))

    # Shares in turn
    wanted = [n // 2 for n in counts]
    total = sum(wanted)
    placed = [0] * len(counts)
    for step, pair in enumerate(pairs[:total], 1):
        unfilled = [k for k in range(len(counts)) if placed[k] < wanted[k]]
        k = max(unfilled, key=lambda k: (wanted[k] * step - placed[k] * total, -wanted[k], -k))
        placed[k] += 1
        for r, c in pair:
            pattern[r][c] = k
    return pattern


def centroids(pattern):
    """Centroid of every capacitor in place indices, (column, row)."""
    sums = {}
    for r, line in enumerate(pattern):
        for c, k in enumerate(line):
            if k is not None:
                x, y, n = sums.get(k, (0, 0, 0))
                sums[k] = (x + c, y + r, n + 1)
    return {k: (x / n, y / n) for k, (x, y, n) in sorted(sums.items())}


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

class MimArray:
    """cap_mim_m3_1 units of two or more capacitors in a common-centroid grid.

    The bottom plates are one metal3 sheet on the net `bottom`; each
    capacitor's top plates are joined on metal4 tracks and metal3 trunks above
    the array. A ring of dummy units surrounds the grid, and every dummy's top
    plate is tied to the sheet.
    """

    def __init__(self, kit, w, l, counts, nets=None, bottom="BOT"):
        self.kit = kit
        side = kit.rule("capm_width")
        self.w = on_grid("unit width", length("unit width", w, side))
        self.l = on_grid("unit length", length("unit length", l, side))
        if not isinstance(counts, (list, tuple)):
            raise ParameterError(f"counts must be a list of unit counts, got {counts!r}")
        count("capacitor count", len(counts), minimum=2)
        self.counts = [count("unit count", n) for n in counts]

        if nets is None:
            nets = [chr(ord("A") + k) for k in range(len(counts))]
        if not isinstance(nets, (list, tuple)) or not all(isinstance(net, str) for net in nets):
            raise ParameterError(f"nets must be a list of net names, got {nets!r}")
        if len(nets) != len(counts):
            raise ParameterError(f"{len(nets)} nets given for {len(counts)} capacitors")
        if not isinstance(bottom, str):
            raise ParameterError(f"bottom must be a net name, got {bottom!r}")
        if len(set(nets) | {bottom}) != len(nets) + 1:
            raise ParameterError(f"nets {list(nets)} and bottom {bottom!r} must all differ")
        self.nets, self.bottom = list(nets), bottom

        self.rows, self.columns = grid_shape(self.counts)
        self.inner = common_centroid(self.counts, self.rows, self.columns)
        self.pattern = [[None] * (self.columns + 2)]
        self.pattern += [[None] + line + [None] for line in self.inner]
        self.pattern += [[None] * (self.columns + 2)]
        self._plan()

    # --------------------------------------------------------------------------
    # Plan
    # --------------------------------------------------------------------------

    def _runs(self, c):
        """Active places of column c from the top, grouped into runs of one net."""
        runs = []
        for r in reversed(range(len(self.pattern))):
            k = self.pattern[r][c]
            if k is None:
                continue
            if runs and runs[-1][0] == k:
                runs[-1][1].append(r)
            else:
                runs.append((k, [r]))
        return runs

    def _plan(self):
        kit = self.kit
        via, enclose = kit.rule("via3"), kit.rule("m4_over_via3")
        self.inset = kit.rule("capm_over_via3") - enclose
        self.reach = kit.rule("capm_via3_space") + via / 2
        self.pitch = TRACK + kit.rule("m4_wide_space")

        # Each column's units leave to the right. Slot 0 of a gap holds the
        # dummies' ties to the sheet, and slot 2j + 1 the track of the
        # column's run j from the top, so that no stub crosses a track. Slot
        # 2j + 2 holds a shield on the bottom net, so that no two capacitors'
        # tracks are neighbours and the last track is screened from the next
        # column. In Magic's extraction of mim_a2_b6 the shields take the
        # coupling between its two capacitors from 4.6 to 1.9 fF.
        columns = len(self.pattern[0])
        self.runs = [self._runs(c) for c in range(columns)]
        slots = 2 * max(len(runs) for runs in self.runs) + 1
        self.gap = max(kit.rule("capm_space"), slots * self.pitch)
        self.row_gap = kit.rule("capm_space")

        self.units = {}
        for r in range(len(self.pattern)):
            for c in range(columns):
                x, y = c * (self.w + self.gap), r * (self.l + self.row_gap)
                self.units[(r, c)] = Box(x, y, x + self.w, y + self.l)
        top = self.units[(len(self.pattern) - 1, 0)].y2
        self.trunk_y = [top + kit.rule("capm_m3_space") + k * (TRUNK + TRUNK_SPACE)
                        for k in range(len(self.nets))]
        self.top = self.trunk_y[-1] + TRUNK + PORT

    def slot(self, c, j):
        """Centre x of slot j in the gap right of column c."""
        return self.units[(0, c)].x2 + self.reach + j * self.pitch

    def stub_y(self, r):
        return down(self.units[(r, 0)].centre[1])

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def _via3(self, canvas, x, y):
        half = self.kit.rule("via3") / 2
        canvas.rect("via3", x - half, y - half, x + half, y + half)

    def draw(self, canvas):
        kit, half = self.kit, TRACK / 2
        via, step = kit.rule("via3"), kit.rule("via3") + kit.rule("via3_space")
        margin = kit.rule("capm_over_via3")

        # Units, their top-plate contacts and the dummies' ties
        for (r, c), unit in self.units.items():
            canvas.box("capm", unit)
            for x in row(unit.x1 + margin, unit.x2 - margin, via, step):
                for y in row(unit.y1 + margin, unit.y2 - margin, via, step):
                    canvas.rect("via3", x, y, x + via, y + via)
            patch = canvas.box("met4", unit.grow(-self.inset))
            if self.pattern[r][c] is None:
                x, y = self.slot(c, 0), self.stub_y(r)
                canvas.rect("met4", patch.x2, y - half, x + half, y + half)
                self._via3(canvas, x, y)

        # Tracks from each run to its trunk, each with a shield on its right
        tracks = {k: [] for k in range(len(self.nets))}
        for c, runs in enumerate(self.runs):
            for j, (k, places) in enumerate(runs):
                x, low = self.slot(c, 2 * j + 1), self.stub_y(places[-1])
                for r in places:
                    y = self.stub_y(r)
                    canvas.rect("met4", self.units[(r, c)].x2 - self.inset, y - half,
                                x + half, y + half)
                tracks[k].append((x, low))
                beside = [k, runs[j + 1][0]] if j + 1 < len(runs) else [k]
                x, high = self.slot(c, 2 * j + 2), self.trunk_y[max(beside)] + TRUNK / 2 + half
                canvas.rect("met4", x - half, low - half, x + half, high)
                self._via3(canvas, x, low)

        # Trunks above the array, and one port stub each
        overhang = kit.rule("m3_over_via3_dir") + via / 2
        self.ports = {}
        for k, net in enumerate(self.nets):
            y = self.trunk_y[k] + TRUNK / 2
            for x, low in tracks[k]:
                canvas.rect("met4", x - half, low - half, x + half, y + half)
                self._via3(canvas, x, y)
            xs = [x for x, _ in tracks[k]]
            span = max(max(xs) - min(xs) + 2 * overhang, up(kit.rule("m3_area") / TRUNK))
            canvas.rect("met3", min(xs) - overhang, self.trunk_y[k], min(xs) - overhang + span,
                        self.trunk_y[k] + TRUNK)
            x = min(xs)
            canvas.rect("met4", x - half, y, x + half, self.top)
            self.ports[net] = Box(x - half, self.top - TRACK, x + half, self.top)

        # Bottom-plate sheet with a port tab below it
        first, last = self.units[(0, 0)], self.units[(len(self.pattern) - 1, len(self.pattern[0]) - 1)]
        edge = kit.rule("m3_over_capm")
        sheet = Box(first.x1 - edge, first.y1 - edge,
                    self.slot(len(self.pattern[0]) - 1, 0) + overhang, last.y2 + edge)
        canvas.box("met3", sheet)
        self.ports[self.bottom] = canvas.rect("met3", sheet.x1, sheet.y1 - PORT,
                                              sheet.x1 + PORT, sheet.y1)
        return sheet

    def centre(self):
        """Centre of the array, where every capacitor's centroid lies."""
        first = self.units[(0, 0)]
        last = self.units[(len(self.pattern) - 1, len(self.pattern[0]) - 1)]
        return ((first.x1 + last.x2) / 2, (first.y1 + last.y2) / 2)

    # --------------------------------------------------------------------------
    # Views
    # --------------------------------------------------------------------------

    def instances(self):
        """Top net, bottom net and grid place of every unit, dummies last."""
        active, dummies = [], []
        for (r, c) in sorted(self.units):
            k = self.pattern[r][c]
            if k is None:
                dummies.append((self.bottom, self.bottom, r, c))
            else:
                active.append((self.nets[k], self.bottom, r, c))
        return active + dummies

    def spice(self, name):
        return render("mim_array.spice.j2", name=name, array=self, model=MIM)

    def layout(self, name, layout=None):
        canvas = Canvas(name, layout)
        self.draw(canvas)
        for net in self.nets:
            canvas.label("met4", net, self.ports[net])
        canvas.label("met3", self.bottom, self.ports[self.bottom])
        return canvas
