# ------------------------------------------------------------------------------
# drosh/analysis/junctions.py      Junction capacitance and leakage of a switch netlist
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from drosh.bench import SimulationError, compose, figures, ngspice
from drosh.netlist import NetlistError, on_port, subcircuit

SWITCH_PORTS = ["A", "B", "GN", "GP", "PW", "NW", "VSS"]

# Switch off, both terminals at one level so the channel carries nothing, wells
# fixed at VSS and VDDA.
DECK = """\
* junctions.sp      Junction capacitance and leakage of {cell}
VDDA vdda 0 {{vdd}}
VA   a    0 {signal}
VB   b    0 {signal}
VGN  gn   0 0
VGP  gp   vdda 0
VPW  pw   0 0
VNW  nw   vdda 0
VSS  vss  0 0
XDUT a b gn gp pw nw vss {cell}
.option gmin=1e-15
.control
set num_threads=1
op
let supply_a = -va#branch * 1e12
echo "supply_a = $&supply_a"
{probes}
.endc
.end
"""

TERMINALS = {0: "d", 2: "s"}


def _probes(devices):
    lines = []
    for index, device in enumerate(devices):
        path = f"m.xdut.{device.name.lower()}.m{device.model.lower()}"
        for position, side in TERMINALS.items():
            for quantity in ("capb", "ib"):
                variable = f"{quantity}{side}{index}"
                lines.append(f"let {variable} = @{path}[{quantity}{side}]")
                lines.append(f'echo "{variable} = $&{variable}"')
    return "\n".join(lines)


def measure(netlist, cell="sw_tg", corner="tt", vdd=3.3, temp=125, signal=1.5):
    """Junction capacitance (fF) and reverse current (pA) at A and at B.

    supply_A is the net dc current into A (pA), a second reading in which the
    nfet's junctions count positive and the pfet's negative.
    """
    ports, devices = subcircuit(netlist, cell)
    if ports != SWITCH_PORTS:
        raise NetlistError(f"{cell} has ports {' '.join(ports)}, not {' '.join(SWITCH_PORTS)}")
    fets = [device for device in devices if len(device.nets) == 4]
    if not fets:
        raise NetlistError(f"{cell} holds no transistor")

    deck = compose(DECK.format(cell=cell, signal=signal, probes=_probes(fets)), [netlist],
                   corner, vdd, temp)
    values = figures(ngspice(deck))

    result = {f"{quantity}_{port}": 0.0 for quantity in ("cap", "leak") for port in "AB"}
    for index, device in enumerate(fets):
        for position, side in TERMINALS.items():
            net = device.nets[position]
            port = next((port for port in "AB" if on_port(net, port)), None)
            if port is None:
                continue
            for quantity, key, scale in (("capb", "cap", 1e15), ("ib", "leak", 1e12)):
                name = f"{quantity}{side}{index}"
                if name not in values:
                    raise SimulationError(f"ngspice printed no {name} for {device.name}")
                result[f"{key}_{port}"] += abs(values[name][0]) * scale
    if "supply_a" not in values:
        raise SimulationError("ngspice printed no supply_a")
    result["supply_A"] = values["supply_a"][0]
    for port in "AB":
        if result[f"cap_{port}"] == 0.0:
            raise NetlistError(f"no transistor terminal of {cell} lies on {port}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m drosh.analysis.junctions")
    parser.add_argument("netlist", nargs="+", help="SPICE file holding the switch subcircuit")
    parser.add_argument("--cell", default="sw_tg")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--temp", type=float, default=125)
    parser.add_argument("--signal", type=float, default=1.5)
    args = parser.parse_args(argv)
    try:
        for path in map(Path, args.netlist):
            if not path.is_file():
                raise NetlistError(f"{path} not found")
            result = measure(path.read_text(), args.cell, args.corner, args.vdd, args.temp,
                             args.signal)
            for key, value in result.items():
                unit = "fF" if key.startswith("cap") else "pA"
                print(f"{path}: {key} = {value:.4g} {unit}")
    except (NetlistError, SimulationError) as error:
        print(f"drosh.analysis.junctions: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
