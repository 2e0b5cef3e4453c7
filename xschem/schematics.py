# ------------------------------------------------------------------------------
# xschem/schematics.py      Writes the driver cells' xschem schematics
# ------------------------------------------------------------------------------

"""Types out the xschem schematic of every cmos cell of drosh/cells.toml, from
the same device table that its layout is drawn from: each device a kit symbol
with a net label on every pin."""

import tomllib
from pathlib import Path

HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
CELLS = Path(__file__).resolve().parents[1] / "drosh" / "cells.toml"

# Pin offsets of the kit's g5v0d10v5 symbols: the nfet has its drain on top,
# the pfet its source.
PINS = {"n": ("d", "g", "s", "b"), "p": ("s", "g", "d", "b")}
OFFSETS = ((20, -30), (-20, 0), (20, 30), (20, 0))

SUPPLIES = {"VDDD", "VDDA", "VSS"}
TITLES = {
    "level_shifter": "VDDD logic to VDDA, cross-coupled latch with output inverters",
    "gate_driver":   "VDDA inverters to the nfet and pfet gates of one switch",
    "cc_driver":     "VDDD buffer onto the bottom plate of Cc, slow to rise",
}


def cmos_cells(path=CELLS):
    """Ports and devices (kind, name, W, L, drain, gate, source) of each cmos cell."""
    cells = {}
    for cell in tomllib.loads(Path(path).read_text())["cell"]:
        if cell["kind"] != "cmos":
            continue
        devices = [(kind, device["name"], device["w"], device["l"], device["d"], device["g"], device["s"])
                   for kind, key in (("p", "pfets"), ("n", "nfets")) for device in cell[key]]
        cells[cell["name"]] = {"ports": cell["ports"], "devices": devices}
    return cells


def _port(net):
    if net in SUPPLIES:
        return "iopin"
    return "ipin" if net == "A" else "opin"


def _number(value):
    return f"{value:g}"


def schematic(name, cell):
    lines = HEADER + [f"T {{{name}: {TITLES[name]}}} 0 -420 0 0 0.4 0.4 {{}}"]
    for index, net in enumerate(cell["ports"]):
        lines.append(f"C {{{_port(net)}.sym}} -200 {-300 + 40 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    # pfets on an upper row, nfets below, one column each; every body on its source
    label, columns = 0, {"n": 0, "p": 0}
    for kind, device, w, l, drain, gate, source in cell["devices"]:
        x, y = 200 * columns[kind], (-200 if kind == "p" else 0)
        columns[kind] += 1
        symbol = "nfet" if kind == "n" else "pfet"
        lines.append(f"C {{sky130_fd_pr/{symbol}_g5v0d10v5.sym}} {x} {y} 0 0 {{name={device} "
                     f"L={_number(l)} W={_number(w)} nf=1 mult=1 model={symbol}_g5v0d10v5 spiceprefix=X}}")
        nets = {"d": drain, "g": gate, "s": source, "b": source}
        for pin, (dx, dy) in zip(PINS[kind], OFFSETS):
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{label} lab={nets[pin]}}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    here = Path(__file__).parent
    for name, cell in cmos_cells().items():
        (here / f"{name}.sch").write_text(schematic(name, cell))
        print(f"wrote {here / name}.sch")
