# ------------------------------------------------------------------------------
# xschem/schematics.py      Writes the driver cells' xschem schematics
# ------------------------------------------------------------------------------

"""Types out level_shifter.sch, gate_driver.sch and cc_driver.sch from the
device tables below: each device a kit symbol with a net label on every pin."""

from pathlib import Path

HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

# Pin offsets of the kit's g5v0d10v5 symbols: the nfet has its drain on top,
# the pfet its source.
PINS = {"n": ("d", "g", "s", "b"), "p": ("s", "g", "d", "b")}
OFFSETS = ((20, -30), (-20, 0), (20, 30), (20, 0))

# ------------------------------------------------------------------------------
# Cells: ports, then devices (kind, name, W, L, drain, gate, source, bulk)
# ------------------------------------------------------------------------------

CELLS = {
    "level_shifter": {
        "title": "level_shifter: VDDD logic to VDDA, cross-coupled latch with output inverters",
        "ports": [("ipin", "A"), ("opin", "Y"), ("opin", "YB"), ("iopin", "VDDD"),
                  ("iopin", "VDDA"), ("iopin", "VSS")],
        "devices": [
            ("p", "MPI",  2, 0.5, "AB", "A",  "VDDD", "VDDD"),
            ("n", "MNI",  1, 0.5, "AB", "A",  "VSS",  "VSS"),
            ("n", "MN1",  4, 0.5, "X1", "A",  "VSS",  "VSS"),
            ("n", "MN2",  4, 0.5, "X2", "AB", "VSS",  "VSS"),
            ("p", "MP1",  1, 1,   "X1", "X2", "VDDA", "VDDA"),
            ("p", "MP2",  1, 1,   "X2", "X1", "VDDA", "VDDA"),
            ("n", "MNO1", 1, 0.5, "Y",  "X1", "VSS",  "VSS"),
            ("p", "MPO1", 2, 0.5, "Y",  "X1", "VDDA", "VDDA"),
            ("n", "MNO2", 1, 0.5, "YB", "X2", "VSS",  "VSS"),
            ("p", "MPO2", 2, 0.5, "YB", "X2", "VDDA", "VDDA"),
        ],
    },
    "gate_driver": {
        "title": "gate_driver: VDDA inverters to the nfet and pfet gates of one switch",
        "ports": [("ipin", "A"), ("opin", "GN"), ("opin", "GP"), ("iopin", "VDDA"),
                  ("iopin", "VSS")],
        "devices": [
            ("p", "MPP", 4, 0.5, "GP", "A",  "VDDA", "VDDA"),
            ("n", "MNP", 2, 0.5, "GP", "A",  "VSS",  "VSS"),
            ("p", "MPN", 4, 0.5, "GN", "GP", "VDDA", "VDDA"),
            ("n", "MNN", 2, 0.5, "GN", "GP", "VSS",  "VSS"),
        ],
    },
    "cc_driver": {
        "title": "cc_driver: VDDD buffer onto the bottom plate of Cc, slow to rise",
        "ports": [("ipin", "A"), ("opin", "Y"), ("iopin", "VDDD"), ("iopin", "VSS")],
        "devices": [
            ("p", "MP1", 2, 0.5, "AB", "A",  "VDDD", "VDDD"),
            ("n", "MN1", 1, 8,   "AB", "A",  "VSS",  "VSS"),
            ("p", "MP2", 4, 1,   "Y",  "AB", "VDDD", "VDDD"),
            ("n", "MN2", 2, 0.5, "Y",  "AB", "VSS",  "VSS"),
        ],
    },
}


def schematic(cell):
    lines = HEADER + [f"T {{{cell['title']}}} 0 -420 0 0 0.4 0.4 {{}}"]
    for index, (symbol, net) in enumerate(cell["ports"]):
        lines.append(f"C {{{symbol}.sym}} -200 {-300 + 40 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    # pfets on an upper row, nfets below, one column each
    label, columns = 0, {"n": 0, "p": 0}
    for kind, name, w, l, drain, gate, source, bulk in cell["devices"]:
        x, y = 200 * columns[kind], (-200 if kind == "p" else 0)
        columns[kind] += 1
        symbol = "nfet" if kind == "n" else "pfet"
        lines.append(f"C {{sky130_fd_pr/{symbol}_g5v0d10v5.sym}} {x} {y} 0 0 {{name={name} L={l} "
                     f"W={w} nf=1 mult=1 model={symbol}_g5v0d10v5 spiceprefix=X}}")
        nets = {"d": drain, "g": gate, "s": source, "b": bulk}
        for pin, (dx, dy) in zip(PINS[kind], OFFSETS):
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{label} lab={nets[pin]}}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    here = Path(__file__).parent
    for name, cell in CELLS.items():
        (here / f"{name}.sch").write_text(schematic(cell))
        print(f"wrote {here / name}.sch")
