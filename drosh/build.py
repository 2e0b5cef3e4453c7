# ------------------------------------------------------------------------------
# drosh/build.py      Writes every cell's GDS and SPICE from a parameter file
# ------------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from pathlib import Path

from drosh.draw import Box, GridError
from drosh.kit import Kit, KitError
from drosh.primitives import (DnwIsland, GuardRing, MimArray, ParameterError, PolyResistor,
                              RingAround, RoutedCell, SwitchPair, Transistor)
from drosh.primitives.common import length, on_grid
from drosh.cells.switch import SwitchCell
from drosh.primitives.cmos_cell import CmosCell


class BuildError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parameters of each kind of cell
# ------------------------------------------------------------------------------

# A name becomes a file name and a subcircuit name, so it takes no path parts.
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]{0,63}")
KIT_PREFIX = "sky130_"

DEVICE_KEYS  = {"w", "l", "fingers"}
DEVICE_NEEDS = {"w", "l"}

KINDS = {
    "transistor":     {"device", "w", "l", "fingers"},
    "guard_ring":     {"tap", "inner", "around", "width", "net"},
    "dnw_island":     {"inner", "nfet", "width", "pwell", "nwell"},
    "switch":         {"nfet", "pfet"},
    "switch_pair":    {"nfet", "pfet"},
    "shielded_route": {"on", "path", "net", "shield", "layer", "width", "shield_width", "gap"},
    "mim_array":      {"w", "l", "counts", "nets", "bottom"},
    "resistor":       {"segments", "length", "nets", "body", "width"},
    "cmos":           {"ports", "nfets", "pfets", "pairs", "resistors", "capacitors"},
}

NEEDS = {
    "transistor":     {"device", "w", "l"},
    "guard_ring":     {"tap"},
    "dnw_island":     set(),
    "switch":         {"nfet", "pfet"},
    "switch_pair":    {"nfet", "pfet"},
    "shielded_route": {"on", "path", "net", "shield"},
    "mim_array":      {"w", "l", "counts"},
    "resistor":       {"segments", "length"},
    "cmos":           {"ports", "nfets", "pfets"},
}

NETS = ("net", "pwell", "nwell", "shield", "bottom", "body")


def _device(name, key, values):
    if not isinstance(values, dict):
        raise BuildError(f"{name}: {key} must be a table of w, l and fingers")
    unknown, missing = sorted(set(values) - DEVICE_KEYS), sorted(DEVICE_NEEDS - set(values))
    if unknown:
        raise BuildError(f"{name}: unknown parameter {key}.{unknown[0]}")
    if missing:
        raise BuildError(f"{name}: missing parameter {key}.{missing[0]}")
    return values


def _inner(name, values):
    inner = values.pop("inner", None)
    if not isinstance(inner, list) or len(inner) != 2:
        raise BuildError(f"{name}: 'inner' must be [width, height] in um")
    sides = [on_grid("inner side", length("inner side", side, 0.005)) for side in inner]
    return Box(0, 0, *sides)


def _earlier(name, key, values, cells):
    """A cell defined before this one, named by parameter `key`."""
    other = values.pop(key)
    if not isinstance(other, str) or other not in (cells or {}):
        raise BuildError(f"{name}: {key} = {other!r} names no cell defined before it")

    # The parent's subcircuit holds the child's, which a cmos cell leaves to xschem.
    if isinstance(cells[other], CmosCell):
        raise BuildError(f"{name}: {key} = {other!r} is a cmos cell, whose schematic is its "
                         "xschem netlist, so it cannot be placed in another cell")
    return other, cells[other]


def make(kit, kind, name, values, cells=None):
    """One cell object from its parameter table, every value checked.

    `cells` holds the cells made so far by name, for those that place one.
    """
    values = dict(values)
    if not isinstance(kind, str) or kind not in KINDS:
        raise BuildError(f"{name}: unknown cell kind {kind!r}")
    unknown, missing = sorted(set(values) - KINDS[kind]), sorted(NEEDS[kind] - set(values))
    if unknown:
        raise BuildError(f"{name}: unknown parameter {unknown[0]!r} for a {kind} cell")
    if missing:
        raise BuildError(f"{name}: missing parameter {missing[0]}")
    for key in NETS:
        if key in values and not (isinstance(values[key], str) and NAME.fullmatch(values[key])):
            raise BuildError(f"{name}: {key} = {values[key]!r} is not a net name")
    nets = values.get("nets")
    for net in nets if isinstance(nets, list) else []:
        if not (isinstance(net, str) and NAME.fullmatch(net)):
            raise BuildError(f"{name}: nets entry {net!r} is not a net name")
    try:
        if kind == "transistor":
            device = Transistor(kit, values.pop("device", None), **values)
            device.check_ports()
            return device
        if kind == "guard_ring":
            if ("inner" in values) == ("around" in values):
                raise BuildError(f"{name}: a guard ring takes inner or around, one of them")
            if "around" in values:
                other, content = _earlier(name, "around", values, cells)
                return RingAround(kit, content, other, values.pop("tap"), **values)
            return GuardRing(kit, values.pop("tap", None), inner=_inner(name, values), **values)
        if kind == "dnw_island":
            if "nfet" in values and "inner" in values:
                raise BuildError(f"{name}: an island takes inner or nfet, not both")
            if "nfet" in values:
                try:
                    content = Transistor(kit, "nfet", **_device(name, "nfet", values.pop("nfet")))
                    content.check_ports()
                except ParameterError as error:
                    raise ParameterError(f"nfet {error}") from None
                return DnwIsland(kit, content=content, **values)
            return DnwIsland(kit, inner=_inner(name, values), **values)
        if kind == "shielded_route":
            other, content = _earlier(name, "on", values, cells)
            return RoutedCell(kit, content, other, **values)
        if kind == "mim_array":
            return MimArray(kit, **values)
        if kind == "resistor":
            return PolyResistor(kit, **values)
        if kind == "cmos":
            return CmosCell(kit, **values)
        devices = {side: _device(name, side, values[side]) for side in values}
        if kind == "switch_pair":
            return SwitchPair(kit, **devices)
        return SwitchCell(kit, **devices)
    except (ParameterError, GridError) as error:
        raise BuildError(f"{name}: {error}") from None


def load(path):
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"parameter file {path} not found")
    try:
        text = path.read_bytes().decode("utf-8")
    except UnicodeDecodeError as error:
        raise BuildError(f"parameter file {path} is not UTF-8 text: byte "
                         f"{error.object[error.start]:#04x} at offset {error.start}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise BuildError(f"parameter file {path} cannot be read: {error}") from None
    if "kit" not in data or not isinstance(data.get("cell"), list) or not data["cell"]:
        raise BuildError(f"parameter file {path} needs a kit and at least one [[cell]]")
    unknown = sorted(set(data) - {"kit", "cell"})
    if unknown:
        raise BuildError(f"parameter file {path}: unknown key {unknown[0]!r}")
    return data


def _name(entry, seen, path, kit, index):
    """The cell's name, checked; errors name the cell, and build() puts the file before them."""
    name = entry.pop("name", None)
    if name is None:
        raise BuildError(f"[[cell]] {index}: missing parameter name")
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise BuildError(f"cell name {name!r} must start with a letter and hold only "
                         "letters, digits and underscores, 64 at most")

    # A subcircuit named as a kit device stands in for it, or calls itself, in
    # every netlist that loads the kit, and ngspice and Netgen compare names
    # without case. Every name starting with sky130_ is therefore refused, since
    # the kit names its devices so, and so is every other name of its library.
    if name.lower().startswith(KIT_PREFIX):
        raise BuildError(f"{name}: cell name starts with {KIT_PREFIX}, "
                         "which the kit keeps for its own devices")
    if name.lower() in kit.spice_names:
        raise BuildError(f"{name}: cell name is a model or subcircuit of the kit")

    # Names differing only in case are one subcircuit to ngspice and Netgen.
    twin = next((other for other in seen if other.lower() == name.lower()), None)
    if twin is not None:
        where = " in this file" if seen[twin] == path else f", first in {seen[twin]}"
        names = name if twin == name else f"{twin} and {name}"
        raise BuildError(f"{names}: cell name given twice{where}")
    seen[name] = path
    return name


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def _cell(kit, path, index, entry, seen, cells, views, only):
    """One [[cell]] of `path` made, and drawn if selected; errors name the cell."""
    if not isinstance(entry, dict):
        raise BuildError(f"[[cell]] {index}: every [[cell]] must be a table")
    entry = dict(entry)
    name = _name(entry, seen, path, kit, index)
    kind = entry.pop("kind", None)
    if not kind:
        raise BuildError(f"{name}: missing parameter kind")
    cell = make(kit, kind, name, entry, cells)
    cells[name] = cell
    if only and name not in only:
        return
    try:
        views.append((name, cell.layout(name), cell.spice(name)))
    except (ParameterError, GridError) as error:
        raise BuildError(f"{name}: {error}") from None


def build(params, out, only=None):
    """Both views of every cell of one or more parameter files."""
    paths = [params] if isinstance(params, (str, Path)) else list(params)
    seen, views, cells = {}, [], {}
    for path in paths:
        data = load(path)

        # Every error below names the file first, then the cell, once each.
        try:
            kit = Kit.find(data["kit"])
        except KitError as error:
            raise BuildError(f"{path}: {error}") from None
        for index, entry in enumerate(data["cell"], 1):
            try:
                _cell(kit, path, index, entry, seen, cells, views, only)
            except (BuildError, KitError) as error:
                raise BuildError(f"{path}: {error}") from None
    absent = sorted(set(only or ()) - set(seen))
    if absent:
        raise BuildError(f"{absent[0]}: no such cell in {', '.join(map(str, paths))}")

    # Files only once every cell is drawn
    out = Path(out)
    written = []
    for name, canvas, text in views:
        gds, spice = out / "gds" / f"{name}.gds", out / "spice" / f"{name}.spice"
        canvas.write(gds)
        written.append(gds)

        # A CMOS cell's schematic is its xschem netlist, written by the Makefile.
        if text is None:
            continue
        spice.parent.mkdir(parents=True, exist_ok=True)
        spice.write_text(text)
        written.append(spice)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m drosh.build")
    parser.add_argument("params", nargs="+", help="cell parameter files (TOML)")
    parser.add_argument("--out", default="build", help="output folder")
    parser.add_argument("--cell", action="append", help="build only this cell")
    args = parser.parse_args(argv)
    try:
        for path in build(args.params, args.out, args.cell):
            print(f"wrote {path}")
    except (BuildError, KitError) as error:
        print(f"drosh.build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
