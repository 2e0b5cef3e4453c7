# ------------------------------------------------------------------------------
# drosh/draw.py      Drawing canvas over klayout.db in microns
# ------------------------------------------------------------------------------

import math

import klayout.db as kdb

from drosh.kit import LAYERS

DBU = 0.001

# Layers that mark a region rather than draw it, left out of a cell's extent
MARKERS = ("hvi", "boundary")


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
    """One cell with its child instances; every coordinate in um, on the grid."""

    def __init__(self, name, layout=None):
        self.layout = layout or kdb.Layout()
        self.layout.dbu = DBU
        if self.layout.has_cell(name):
            raise ValueError(f"cell {name} is drawn twice in one layout")
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.labels = []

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

    def region(self, key, region):
        """Polygons of a klayout.db Region, whose coordinates are in database units."""
        step = round(0.005 / DBU)
        for polygon in region.each_merged():
            for point in polygon.each_point_hull():
                if point.x % step or point.y % step:
                    raise GridError(f"({point.x * DBU:.4f}, {point.y * DBU:.4f}) um is off the "
                                    "0.005 um grid")
        self.cell.shapes(self._layer(key)).insert(region.merged())
        return region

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
        self.labels.append((metal, text, box))

    # --------------------------------------------------------------------------
    # Hierarchy
    # --------------------------------------------------------------------------

    def place(self, child, x=0.0, y=0.0):
        """Instance of another canvas's cell, its origin at (x, y) um."""
        if child.layout is not self.layout:
            raise ValueError(f"cell {child.name} is drawn in another layout than {self.name}")
        index = self.cell.cell_index()
        if child.cell.cell_index() == index or index in child.cell.called_cells():
            raise ValueError(f"placing {child.name} in {self.name} would make a loop")
        trans = kdb.DTrans(snap(x), snap(y))
        self.cell.insert(kdb.DCellInstArray(child.cell.cell_index(), trans))
        return child.bbox().moved(trans.disp.x, trans.disp.y)

    def repeat_labels(self, child, x=0.0, y=0.0, skip=()):
        """The child's port labels again in this cell, where a port must be labelled."""
        for metal, text, box in child.labels:
            if text not in skip:
                self.label(metal, text, box.moved(x, y))

    # --------------------------------------------------------------------------
    # Extent and output
    # --------------------------------------------------------------------------

    def bbox(self):
        box = self.cell.dbbox()
        return Box(box.left, box.bottom, box.right, box.top)

    def extent(self, layers=None):
        """Bounding box of the drawn layers, marker layers left out."""
        keys = layers or [key for key in LAYERS if key not in MARKERS]
        found = None
        for key in keys:
            index = self.layout.find_layer(*LAYERS[key])
            if index is None:
                continue
            box = self.cell.dbbox(index)
            if box.empty():
                continue
            box = Box(box.left, box.bottom, box.right, box.top)
            found = box if found is None else found.union(box)
        return found

    def write(self, path):
        """This cell and its children, with this cell the only top cell."""
        path.parent.mkdir(parents=True, exist_ok=True)
        options = kdb.SaveLayoutOptions()
        options.select_cell(self.cell.cell_index())
        self.layout.write(str(path), options)


def row(start, stop, size, pitch):
    """Centred run of squares of `size` at `pitch` inside [start, stop]."""
    span = stop - start
    count = int(math.floor((span - size) / pitch + 1e-9)) + 1
    if span < size - 1e-9 or count < 1:
        return []
    used = (count - 1) * pitch + size
    first = start + math.floor(round((span - used) / 2 / 0.005, 6)) * 0.005
    return [first + k * pitch for k in range(count)]
