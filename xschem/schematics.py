# ------------------------------------------------------------------------------
# xschem/schematics.py      Writes the cmos cells' xschem schematics
# ------------------------------------------------------------------------------

"""Types out the xschem schematic of every cmos cell of drosh/cells.toml, from
the same device table that its layout is drawn from: each device, pair finger,
resistor strip and MIM unit a kit symbol with a net label on every pin."""

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from drosh.kit import Kit  # noqa: E402
from drosh.primitives.cmos_cell import CmosCell  # noqa: E402

HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
CELLS = ROOT / "drosh" / "cells.toml"

# Pin offsets of the kit's symbols: the g5v0d10v5 nfet has its drain on top
# and the pfet its source, the resistor its P end on top and its body on the
# left, and the MIM its top plate c0 on top.
PINS = {
    "nfet":      (("d", (20, -30)), ("g", (-20, 0)), ("s", (20, 30)), ("b", (20, 0))),
    "pfet":      (("s", (20, -30)), ("g", (-20, 0)), ("d", (20, 30)), ("b", (20, 0))),
    "resistor":  (("p", (0, -30)), ("m", (0, 30)), ("b", (-20, 0))),
    "capacitor": (("top", (0, -30)), ("bottom", (0, 30))),
}

# Row of each kind of symbol, and the pfets first as the rows are drawn
ROWS = {"pfet": -200, "nfet": 0, "resistor": 200, "capacitor": 400}

INPUTS = {"A", "IN"}
SUPPLIES = {"VDDD", "VDDA", "VSS"}
TITLES = {
    "level_shifter": "VDDD logic to VDDA, cross-coupled latch with output inverters",
    "gate_driver":   "VDDA inverters to the nfet and pfet gates of one switch",
    "cc_driver":     "VDDD buffer onto the bottom plate of Cc, slow to rise",
    "follower":      "bootstrap follower, rail-to-rail folded cascode with class AB output",
}


def cmos_cells(path=CELLS):
    """Ports and device instances of each cmos cell, as drosh.primitives.cmos_cell draws them."""
    data = tomllib.loads(Path(path).read_text())
    kit = Kit.find(data["kit"])
    cells = {}
    for cell in data["cell"]:
        if cell["kind"] != "cmos":
            continue
        values = {key: value for key, value in cell.items() if key not in ("name", "kind")}
        cells[cell["name"]] = {"ports": cell["ports"],
                               "devices": CmosCell(kit, **values).instances()}
    return cells


def _port(net):
    if net in SUPPLIES:
        return "iopin"
    return "ipin" if net in INPUTS else "opin"


def _number(value):
    return f"{value:g}"


def _symbol(kind, name, values, x, y):
    if kind in ("nfet", "pfet"):
        return (f"C {{sky130_fd_pr/{kind}_g5v0d10v5.sym}} {x} {y} 0 0 {{name={name} "
                f"L={_number(values['L'])} W={_number(values['W'])} nf=1 mult=1 "
                f"model={kind}_g5v0d10v5 spiceprefix=X}}")
    if kind == "resistor":
        return (f"C {{sky130_fd_pr/res_xhigh_po_0p35.sym}} {x} {y} 0 0 {{name={name} "
                f"L={_number(values['L'])} model=res_xhigh_po_0p35 spiceprefix=X mult=1}}")
    return (f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} "
            f"W={_number(values['W'])} L={_number(values['L'])} MF=1 model=cap_mim_m3_1 "
            "spiceprefix=X}")


def schematic(name, cell):
    lines = HEADER + [f"T {{{name}: {TITLES[name]}}} 0 -420 0 0 0.4 0.4 {{}}"]
    for index, net in enumerate(cell["ports"]):
        lines.append(f"C {{{_port(net)}.sym}} -200 {-300 + 40 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    # One row for each kind of symbol, one column each
    label, columns = 0, {kind: 0 for kind in ROWS}
    for kind, device, values, nets in cell["devices"]:
        x, y = 200 * columns[kind], ROWS[kind]
        columns[kind] += 1
        lines.append(_symbol(kind, device, values, x, y))
        for pin, (dx, dy) in PINS[kind]:
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{label} lab={nets[pin]}}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    here = Path(__file__).parent
    for name, cell in cmos_cells().items():
        (here / f"{name}.sch").write_text(schematic(name, cell))
        print(f"wrote {here / name}.sch")
