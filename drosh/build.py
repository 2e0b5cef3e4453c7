# ------------------------------------------------------------------------------
# drosh/build.py      Writes every cell's GDS and SPICE from a parameter file
# ------------------------------------------------------------------------------

import argparse
import sys
import tomllib
from pathlib import Path

from drosh.draw import Box, GridError
from drosh.kit import Kit, KitError
from drosh.primitives import DnwIsland, GuardRing, ParameterError, Transistor
from drosh.switch import SwitchCell


class BuildError(Exception):
    pass


def _inner(values, name):
    try:
        width, height = values.pop("inner")
        return Box(0, 0, float(width), float(height))
    except (KeyError, TypeError, ValueError):
        raise BuildError(f"{name}: 'inner' must be [width, height] in um") from None


def make(kit, kind, name, values):
    values = dict(values)
    try:
        if kind == "transistor":
            device = Transistor(kit, values.pop("device", None), **values)
            device.check_ports()
            return device
        if kind == "guard_ring":
            return GuardRing(kit, values.pop("tap", None), inner=_inner(values, name), **values)
        if kind == "dnw_island":
            if "nfet" in values:
                content = Transistor(kit, "nfet", **values.pop("nfet"))
                content.check_ports()
                return DnwIsland(kit, content=content, **values)
            return DnwIsland(kit, inner=_inner(values, name), **values)
        if kind == "switch":
            return SwitchCell(kit, **values)
    except TypeError as error:
        raise BuildError(f"{name}: {error}") from None
    raise BuildError(f"{name}: unknown cell kind {kind!r}")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"parameter file {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BuildError(f"parameter file {path} cannot be read: {error}") from None
    if "kit" not in data or not isinstance(data.get("cell"), list) or not data["cell"]:
        raise BuildError(f"parameter file {path} needs a kit and at least one [[cell]]")
    return data


def build(path, out, only=None):
    data = load(path)
    kit = Kit.find(data["kit"])
    cells = []
    for entry in data["cell"]:
        entry = dict(entry)
        name, kind = entry.pop("name", None), entry.pop("kind", None)
        if not name or not kind:
            raise BuildError("every [[cell]] needs a name and a kind")
        if only and name not in only:
            continue
        cells.append((name, make(kit, kind, name, entry)))

    # Every cell is checked before the first file is written.
    out = Path(out)
    written = []
    for name, cell in cells:
        gds, spice = out / "gds" / f"{name}.gds", out / "spice" / f"{name}.spice"
        cell.write(name, gds, spice)
        written += [gds, spice]
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m drosh.build")
    parser.add_argument("params", help="cell parameter file (TOML)")
    parser.add_argument("--out", default="build", help="output folder")
    parser.add_argument("--cell", action="append", help="build only this cell")
    args = parser.parse_args(argv)
    try:
        for path in build(args.params, args.out, args.cell):
            print(f"wrote {path}")
    except (BuildError, KitError, ParameterError, GridError) as error:
        print(f"drosh.build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
