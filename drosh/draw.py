# ------------------------------------------------------------------------------
# drosh/draw.py      Drawing canvas over klayout.db in microns
# ------------------------------------------------------------------------------

import math

import klayout.db as kdb

from drosh.kit import LAYERS

DBU = 0.001


class GridError(ValueError):
    pass


def snap(value, grid=0.005):
    steps = round(value / grid)
    if not math.isclose(steps * grid, value, abs_tol=1e-6):
        raise GridError(f"{value:.4f} um is off the {grid} um grid")
    return steps * grid


def up(value, grid=0.005):
    return math.ceil(round(value / grid, 6)) * grid


def down(value, grid=0.005):
    return math.floor(round(value / grid, 6)) * grid


class Box:
    def __init__(self, x1, y1, x2, y2):
        self.x1, self.y1 = min(x1, x2), min(y1, y2)
        self.x2, self.y2 = max(x1, x2), max(y1, y2)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1),
                   max(self.x2, other.x2), max(self.y2, other.y2))

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def centre(self):
        return ((self.x1 + self.x2) / 2, (self.y1 + self.y2) / 2)

    def __repr__(self):
        return f"Box({self.x1:.3f}, {self.y1:.3f}, {self.x2:.3f}, {self.y2:.3f})"


class Canvas:
    """One flat cell; every coordinate in um, checked against the grid."""

    def __init__(self, name, layout=None):
        self.layout = layout or kdb.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.name = name

    def _layer(self, key):
        number, datatype = LAYERS[key]
        return self.layout.layer(number, datatype)

    def box(self, key, box):
        coords = [snap(v) for v in (box.x1, box.y1, box.x2, box.y2)]
        shape = kdb.DBox(*coords)
        self.cell.shapes(self._layer(key)).insert(shape)
        return box

    def rect(self, key, x1, y1, x2, y2):
        return self.box(key, Box(x1, y1, x2, y2))

    def ring(self, key, inner, width):
        outer = inner.grow(width)
        self.rect(key, outer.x1, outer.y1, outer.x2, inner.y1)
        self.rect(key, outer.x1, inner.y2, outer.x2, outer.y2)
        self.rect(key, outer.x1, inner.y1, inner.x1, inner.y2)
        self.rect(key, inner.x2, inner.y1, outer.x2, inner.y2)
        return outer

    def label(self, metal, text, box):
        self.box(f"{metal}_pin", box)
        x, y = box.centre
        trans = kdb.DTrans(snap(down(x)), snap(down(y)))
        number, datatype = LAYERS[f"{metal}_label"]
        layer = self.layout.layer(number, datatype)
        self.cell.shapes(layer).insert(kdb.DText(text, trans))

    def bbox(self):
        box = self.cell.dbbox()
        return Box(box.left, box.bottom, box.right, box.top)

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def row(start, stop, size, pitch):
    """Centred run of squares of `size` at `pitch` inside [start, stop]."""
    span = stop - start
    count = int(math.floor((span - size) / pitch + 1e-9)) + 1
    if span < size - 1e-9 or count < 1:
        return []
    used = (count - 1) * pitch + size
    first = start + math.floor(round((span - used) / 2 / 0.005, 6)) * 0.005
    return [first + k * pitch for k in range(count)]
