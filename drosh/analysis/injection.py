# ------------------------------------------------------------------------------
# drosh/analysis/injection.py      Charge Q3 puts on M at turn-off
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

from drosh.bench import SimulationError, compose, figures, ngspice
from drosh.analysis.junctions import SWITCH_PORTS
from drosh.netlist import NetlistError, subcircuit

REFS     = (0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0)
SUPPLIES = (3.0, 5.5)
GATE_MAX = 5.5
WELLS    = ("boot", "fixed")
C_A      = 1e-12
START    = 50e-9
SETTLE   = 300e-9

# The ammeter's integral and the step on C_A are two readings of one charge, so
# a transient that loses charge shows as a gap between them.
AGREEMENT = 0.01
FLOOR     = 0.02e-15

# chgtol drops from its default of 1e-14 C, which leaves femtocoulomb charges
# outside the step control, and reltol goes to 1e-5, where the integral of
# i(VM) first matches the step on C_A.
DECK = """\
* q3_charge.sp      Charge that Q3 puts on M at turn-off, {cell}
{copies}
.option reltol=1e-5 chgtol=1e-19
.control
set num_threads=1
tran 1n {stop} 0 1n
let last = length(time) - 1
{readings}
.endc
.end
"""

# Q3 with B on M through the ammeter VM and A on REF, wells on REF or fixed; the
# nfet gate falls from its on level to vneg while the pfet gate rises from 0 to
# its off level, VPOS or else VDDA.
COPY = """\
VDDA{k} vdda{k} 0 {vdda:.10g}
VREF{k} ref{k} 0 {ref:.10g}
VGN{k} gn{k} 0 PWL(0 {on:.10g} {start} {on:.10g} {end} {vneg:.10g})
VGP{k} gp{k} 0 PWL(0 0 {start} 0 {end} {off:.10g})
XQ3{k} ref{k} b{k} gn{k} gp{k} {pw} {nw} 0 {cell}
VM{k} b{k} m{k} 0
CA{k} m{k} 0 {c_a}
"""

READING = """\
let q{k} = integ(i(VM{k}))
let fc{k} = q{k}[last] * 1e15
let mv{k} = (v(m{k})[last] - v(ref{k})[last]) * 1e3
echo "{charge} = $&fc{k}"
echo "{step} = $&mv{k}"
"""


def _label(value):
    text = f"{value:g}"
    if not any(mark in text for mark in ".e"):
        text += ".0"
    return text.replace(".", "p").replace("-", "m").replace("+", "")


def names(vdda, ref):
    """Figure names of the charge (fC) and of the step on C_A (mV) at one point."""
    point = f"{_label(vdda)}_{_label(ref)}"
    return f"q3_charge_fc_{point}", f"q3_step_mv_{point}"


def nfet_on(vdda, vneg):
    return min(vdda, vneg + GATE_MAX)


def _ns(seconds):
    return f"{seconds * 1e9:.10g}n"


def _columns(text, count=3):
    """Name and node fields padded to one width each, blank lines kept."""
    rows = [line.split(maxsplit=count) for line in text.splitlines()]
    widths = [max((len(row[i]) for row in rows if len(row) > count), default=0)
              for i in range(count)]
    lines = []
    for row in rows:
        if len(row) <= count:
            lines.append(" ".join(row))
            continue
        padded = [cell.ljust(width) for cell, width in zip(row, widths)]
        lines.append(" ".join(padded + row[count:]))
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Grid and deck
# ------------------------------------------------------------------------------

def pfet_off(vdda, vpos):
    return vdda if vpos is None else vpos


def _grid(refs, supplies, vneg, edge, vpos=None):
    values = [float(value) for value in (*refs, *supplies, vneg, edge,
                                         *(() if vpos is None else (vpos,)))]
    if not refs or not supplies:
        raise ValueError("the grid needs at least one REF and one VDDA")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("REF, VDDA, vneg, vpos and the edge must be finite")
    if edge <= 0:
        raise ValueError(f"the gate edge must be above 0 s, not {edge}")

    grid = [(float(vdda), float(ref)) for vdda in supplies for ref in refs]
    for vdda, ref in grid:
        if vdda <= 0:
            raise ValueError(f"VDDA must be above 0 V, not {vdda}")
        if nfet_on(vdda, vneg) <= vneg:
            raise ValueError(f"vneg of {vneg} V leaves the nfet no on level at VDDA {vdda} V")
        gates = (nfet_on(vdda, vneg), vneg, 0.0, pfet_off(vdda, vpos))
        worst = max(abs(gate - ref) for gate in gates)
        if worst > GATE_MAX + 1e-9:
            raise ValueError(f"a gate sees {worst:g} V to REF at VDDA {vdda} V, REF {ref} V, "
                             f"above the {GATE_MAX} V limit")

    labels = [names(*point)[0] for point in grid]
    if len(set(labels)) != len(labels):
        raise ValueError("two grid points share a figure name; give REF and VDDA once each")
    return grid


def deck(cell, grid, vneg=-0.3, edge=20e-9, wells="boot", vpos=None):
    """The bench deck for every grid point, without models or the cell."""
    if wells not in WELLS:
        raise ValueError(f"wells must be one of {', '.join(WELLS)}, not {wells!r}")
    copies, readings = [], []
    for k, (vdda, ref) in enumerate(grid):
        pw, nw = (f"ref{k}", f"ref{k}") if wells == "boot" else ("0", f"vdda{k}")
        copies.append(COPY.format(k=k, vdda=vdda, ref=ref, on=nfet_on(vdda, vneg),
                                  off=pfet_off(vdda, vpos),
                                  vneg=vneg, start=_ns(START), end=_ns(START + edge), cell=cell,
                                  c_a=f"{C_A * 1e12:g}p", pw=pw, nw=nw))
        charge, step = names(vdda, ref)
        readings.append(READING.format(k=k, charge=charge, step=step))
    return DECK.format(cell=cell, copies=_columns("\n".join(copies)),
                       stop=_ns(START + edge + SETTLE), readings="".join(readings).rstrip("\n"))


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def read_charges(log, grid):
    """Charge in coulombs at each (VDDA, REF) of an ngspice log of the deck."""
    values = figures(log)
    charges = {}
    for point in grid:
        readings = []
        for name in names(*point):
            found = values.get(name, [])
            if len(found) != 1:
                raise SimulationError(f"the log holds {len(found)} values of {name}, not 1")
            readings.append(found[0])
        integral, step = readings[0] * 1e-15, readings[1] * 1e-3 * C_A
        if abs(integral - step) > AGREEMENT * abs(integral) + FLOOR:
            raise SimulationError(f"at VDDA {point[0]} V, REF {point[1]} V the ammeter reads "
                                  f"{integral:.4g} C and C_A {step:.4g} C")
        charges[point] = integral
    return charges


def charge(cell_text, cell="sw_tg", corner="tt", temp=27, refs=REFS, supplies=SUPPLIES,
           vneg=-0.3, edge=20e-9, folder=None, wells="boot", vpos=None):
    """Charge (C) that the switch puts on M at turn-off, by (VDDA, REF).

    Negative where the nfet dominates. The wells sit on REF, or with wells =
    "fixed" the p-well on VSS and the n-well on VDDA. The pfet gate turns off
    at vpos, or at VDDA when vpos is None.
    """
    ports, _ = subcircuit(cell_text, cell)
    if ports != SWITCH_PORTS:
        raise NetlistError(f"{cell} has ports {' '.join(ports)}, not {' '.join(SWITCH_PORTS)}")
    grid = _grid(refs, supplies, vneg, edge, vpos)

    text = compose(deck(cell, grid, vneg, edge, wells, vpos), [cell_text], corner,
                   max(supplies), temp)
    return read_charges(ngspice(text, folder), grid)


def cc_for(charges):
    """Cc (F) that minimises the worst |Q + Cc VDDA|, and Q + Cc VDDA by point.

    Each key of `charges` starts with its VDDA, as (vdda, ref) or longer.

    Every residual rises with Cc, since every VDDA is positive, so the greatest
    positive residual rises and the greatest negative one falls in size. The
    worst is least where the two meet, or at Cc = 0 if the positive one is
    already the larger there. Bisection finds the two lines that meet, and
    their crossing gives Cc exactly.
    """
    if not charges:
        raise ValueError("no charges to cancel")
    points = [(float(point[0]), float(q)) for point, q in charges.items()]
    if not all(math.isfinite(vdda) and math.isfinite(q) for vdda, q in points):
        raise ValueError("every VDDA and charge must be finite")
    if any(vdda <= 0 for vdda, _ in points):
        raise ValueError("every VDDA must be above 0 V")
    if all(q > 0 for _, q in points):
        raise ValueError("every charge is positive, so no Cc of 0 F or more cancels any")

    def upper(cc):
        return max(points, key=lambda point: point[1] + cc * point[0])

    def lower(cc):
        return min(points, key=lambda point: point[1] + cc * point[0])

    def gap(cc):
        (v1, q1), (v2, q2) = upper(cc), lower(cc)
        return (q1 + cc * v1) + (q2 + cc * v2)

    cc = 0.0
    if gap(0.0) < 0:
        low, high = 0.0, 1e-15
        while gap(high) < 0:
            high *= 2
        for _ in range(200):
            middle = (low + high) / 2
            low, high = (middle, high) if gap(middle) < 0 else (low, middle)
        (v1, q1), (v2, q2) = upper(high), lower(high)
        cc = max(0.0, -(q1 + q2) / (v1 + v2))

    return cc, {point: q + cc * point[0] for point, q in charges.items()}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m drosh.analysis.injection")
    parser.add_argument("netlist", help="SPICE file holding the switch subcircuit")
    parser.add_argument("--cell", default="sw_tg")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vneg", type=float, default=-0.3)
    parser.add_argument("--vpos", type=float, help="pfet gate off level, VDDA if not given")
    parser.add_argument("--edge", type=float, default=20e-9)
    parser.add_argument("--wells", choices=WELLS, default="boot")
    args = parser.parse_args(argv)
    try:
        path = Path(args.netlist)
        if not path.is_file():
            raise NetlistError(f"{path} not found")
        charges = charge(path.read_text(), args.cell, args.corner, args.temp, vneg=args.vneg,
                         edge=args.edge, wells=args.wells, vpos=args.vpos)
        for point, value in charges.items():
            print(f"{names(*point)[0]} = {value * 1e15:.4g}")
        cc, residuals = cc_for(charges)
    except (NetlistError, SimulationError, ValueError) as error:
        print(f"drosh.analysis.injection: {error}", file=sys.stderr)
        return 1
    print(f"q3_cc_ff = {cc * 1e15:.4g}")
    print(f"q3_worst_residual_fc = {max(map(abs, residuals.values())) * 1e15:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
