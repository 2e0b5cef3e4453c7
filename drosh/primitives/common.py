# ------------------------------------------------------------------------------
# drosh/primitives/common.py      Parameter checks and contact rows
# ------------------------------------------------------------------------------

import math
import numbers

from drosh.draw import Box, down, row

GRID = 0.005


class ParameterError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Upper bounds of every drawn parameter
# ------------------------------------------------------------------------------

# The bounds are ten times or more what the chopper's switches need, and keep a
# mistyped value from writing a cell of several millimetres. A MIM unit's side
# is bounded by the kit's device generator instead.
#
# The finger width is held to Magic's latch-up rules (LU.2, LU.2.1, LU.3), which
# want every source and drain within 14.915 um of a tap contact. The middle of a
# long row sees only the contact rows of its ring above and below it, and the
# island with a 5 um ring, whose contacts run 2.415 um out from its inner edge,
# leaves the least width between them.
#
# A shielded route's signal and shield widths are bounded by its shield plate
# instead, on each layer (drosh.primitives.shielded_route.bounds).
#
# A poly resistor of 64 strips of 200 um holds 36,571 squares, 73 MOhm of
# res_xhigh_po, far above the bias resistors of some 100 kOhm it is drawn for.
MAXIMUM = {
    "finger width":   23.98,
    "gate length":    20.0,
    "finger count":   64,
    "ring width":     5.0,
    "inner side":     1000.0,
    "unit width":     30.0,
    "unit length":    30.0,
    "unit count":     64,
    "capacitor count": 8,
    "route length":   2000.0,
    "resistor length": 200.0,
    "segment count":  64,
}


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def length(name, value, minimum, unit="um", maximum=None):
    """A finite length in um between its minimum and its bound."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ParameterError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{name} = {value} is not a finite number")
    if value < minimum - 1e-9:
        raise ParameterError(f"{name} = {value} {unit} is below the minimum of {minimum} {unit}")
    maximum = MAXIMUM[name] if maximum is None else maximum
    if value > maximum + 1e-9:
        raise ParameterError(f"{name} = {value} {unit} is above the maximum of {maximum} {unit}")
    return float(value)


def on_grid(name, value, grid=GRID):
    if abs(round(value / grid) * grid - value) > 1e-9:
        raise ParameterError(f"{name} = {value} um is off the {grid} um grid")
    return value


def finger_sizes(kit, w, l, fingers):
    """Finger width, gate length and finger count, each within its bounds and on grid."""
    w = on_grid("finger width", length("finger width", w, kit.rule("gate_width_min")))
    l = on_grid("gate length", length("gate length", l, kit.rule("gate_length_min")))
    return w, l, count("finger count", fingers)


def count(name, value, minimum=1):
    """A whole number between its minimum and its bound."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ParameterError(f"{name} must be a whole number, got {value!r}")
    if value < minimum:
        raise ParameterError(f"{name} = {value} is below the minimum of {minimum}")
    maximum = MAXIMUM[name]
    if value > maximum:
        raise ParameterError(f"{name} = {value} is above the maximum of {maximum}")
    return int(value)


# ------------------------------------------------------------------------------
# Contact rows
# ------------------------------------------------------------------------------

def contacts(canvas, key, box, size, pitch, along):
    """Squares of `size` centred across `box`, stepped along its long side."""
    placed = []
    if along == "x":
        y = down(box.y1 + (box.height - size) / 2)
        for x in row(box.x1, box.x2, size, pitch):
            placed.append(canvas.rect(key, x, y, x + size, y + size))
    else:
        x = down(box.x1 + (box.width - size) / 2)
        for y in row(box.y1, box.y2, size, pitch):
            placed.append(canvas.rect(key, x, y, x + size, y + size))
    return placed


# ------------------------------------------------------------------------------
# Finger rows
# ------------------------------------------------------------------------------

def finger_grid(kit, w, l, count):
    """Column width, diffusion, gates and contact columns of a row of fingers."""
    column = kit.rule("licon") + 2 * kit.rule("diff_over_dcon_dir")
    pitch = l + column
    diff = Box(0, 0, count * l + (count + 1) * column, w)
    gates = [Box(column + k * pitch, 0, column + k * pitch + l, w) for k in range(count)]
    columns = [Box(k * pitch, 0, k * pitch + column, w) for k in range(count + 1)]
    return column, diff, gates, columns


def draw_diffusion(canvas, kit, kind, box):
    """Diffusion with its implant, and the thick-oxide nfet marker."""
    canvas.box("diff", box)
    implant = "nsdm" if kind == "nfet" else "psdm"
    canvas.box(implant, box.grow(kit.rule("implant_over_diff")))
    if kind == "nfet":
        canvas.box("hvntm", box.grow(kit.rule("hvntm_over_ndiff")))
