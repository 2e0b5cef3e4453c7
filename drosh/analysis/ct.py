# ------------------------------------------------------------------------------
# drosh/analysis/ct.py      eq. (2) terms from an operating point
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from drosh.bench import SimulationError, compose, figures, ngspice
from drosh.analysis.equations import EquationError, Term, c_total
from drosh.kit import KitError
from drosh.netlist import NetlistError, flatten, value

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+\Z", re.IGNORECASE)
PINS   = "dgsb"

# Capacitance from terminal t to terminal u of a MOSFET: the intrinsic part is
# minus ngspice's c<t><u>, and the overlap and junction parts are added to it.
PAIRS = {
    ("d", "g"): ("cdg", ("cgdo",), "gate"),
    ("d", "s"): ("cds", (), "channel"),
    ("d", "b"): ("cdb", ("capbd",), "junction"),
    ("s", "g"): ("csg", ("cgso",), "gate"),
    ("s", "d"): ("csd", (), "channel"),
    ("s", "b"): ("csb", ("capbs",), "junction"),
    ("g", "s"): ("cgs", ("cgso",), "gate"),
    ("g", "d"): ("cgd", ("cgdo",), "gate"),
    ("g", "b"): ("cgb", ("cgbo",), "gate"),
}

# Transcapacitances of an off device print as a few zeptofarads of either
# sign, so a negative sum smaller than this is read as zero. A larger one comes
# from a conducting device with only one side in the net set.
NOISE = 1e-18

DECK = """\
* ct.sp      Operating point of {top} for the capacitance at {nets}
{sources}
XDUT {ports} {top}
.control
set num_threads=1
op
{probes}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

class Nets:
    """Nets joined by the netlist's plain resistors, which are wiring."""

    def __init__(self, ports, leaves):
        self.parent = {}
        self.ports = set(ports)
        for leaf in leaves:
            for net in leaf.nets:
                self.parent.setdefault(net, net)
        for port in ports:
            self.parent.setdefault(port, port)
        for leaf in leaves:
            if leaf.kind == "r":
                self.join(*leaf.nets)

    def root(self, net):
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        first, second = self.root(first), self.root(second)
        if first == second:
            return
        key = lambda net: (net not in self.ports, len(net), net)
        keep, drop = sorted((first, second), key=key)
        self.parent[drop] = keep

    def find(self, net):
        if net not in self.parent:
            raise NetlistError(f"no net {net}")
        return self.root(net)


# ------------------------------------------------------------------------------
# Terms
# ------------------------------------------------------------------------------

def _probe_name(index, quantity):
    return f"q{index}_{quantity}"


def terms(netlist, top, nets, bias, corner="tt", vdd=3.3, temp=27, folder=None):
    """eq. (2) terms at the union of `nets`, each named device:pair and tagged with
    the net at its far end, from an operating point with ports held at `bias`."""
    ports, leaves = flatten(netlist, top)
    graph = Nets(ports, leaves)
    inside = {graph.find(net) for net in nets}
    if not inside:
        raise NetlistError("no net named for the capacitance")
    missing = [port for port in ports if port not in bias]
    if missing:
        raise NetlistError(f"no bias for {' '.join(missing)}")
    unknown = [port for port in bias if port not in ports]
    if unknown:
        raise NetlistError(f"{top} has no port {' '.join(unknown)}")

    found, fets = [], []
    for leaf in leaves:
        roots = [graph.root(net) for net in leaf.nets]
        if leaf.kind == "r" or not any(root in inside for root in roots):
            continue
        if leaf.kind == "c":
            if all(root in inside for root in roots):
                continue
            far = roots[1] if roots[0] in inside else roots[0]
            found.append(Term(".".join(leaf.path), leaf.value, far, "wiring"))
            continue
        if not MOSFET.match(leaf.model):
            raise NetlistError(f"{'.'.join(leaf.path)} of model {leaf.model} lies on "
                               f"{' '.join(sorted(inside))} and cannot be read")
        if len(roots) != 4:
            raise NetlistError(f"{'.'.join(leaf.path)} has {len(roots)} nets, not 4")
        fets.append((leaf, dict(zip(PINS, roots))))

    if not fets and not found:
        raise NetlistError(f"no device lies on {' '.join(sorted(inside))}")

    pairs = []
    for index, (leaf, pins) in enumerate(fets):
        for (near, far), parts in PAIRS.items():
            if pins[near] in inside and pins[far] not in inside:
                pairs.append((index, near, far, parts))

    probes = []
    for index, (leaf, pins) in enumerate(fets):
        path = "m.xdut." + ".".join(leaf.path) + ".m" + leaf.model.lower()
        wanted = {quantity for item, near, far, (intrinsic, extra, kind) in pairs
                  if item == index for quantity in (intrinsic,) + extra}
        for quantity in sorted(wanted):
            variable = _probe_name(index, quantity)
            probes.append(f"let {variable} = @{path}[{quantity}]")
            probes.append(f'echo "{variable} = $&{variable}"')

    sources = "\n".join(f"V{number} {port} 0 {bias[port]}" for number, port in enumerate(ports))
    deck = compose(DECK.format(top=top, nets=" ".join(sorted(inside)), sources=sources,
                               ports=" ".join(ports), probes="\n".join(probes)),
                   [netlist], corner, vdd, temp)
    values = figures(ngspice(deck, folder))

    def read(index, quantity):
        name = _probe_name(index, quantity)
        if name not in values:
            raise SimulationError(f"ngspice printed no {name}")
        return values[name][0]

    for index, near, far, (intrinsic, extra, kind) in pairs:
        leaf, pins = fets[index]
        amount = -read(index, intrinsic) + sum(read(index, quantity) for quantity in extra)
        name = f"{'.'.join(leaf.path)}:{near}-{far}"
        found.append(Term(name, settled(name, amount), pins[far], kind))
    return found


def settled(name, farads):
    """A pair's capacitance, with a negative reading inside NOISE taken as zero."""
    if farads < -NOISE:
        raise NetlistError(f"{name} reads {farads:.3g} F; a conducting device has only one "
                           "side in the net set")
    return max(farads, 0.0)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _assignments(items, convert, what):
    result = {}
    for item in items:
        name, separator, text = item.partition("=")
        if not separator or not name:
            raise NetlistError(f"{what} {item!r} is not NAME=VALUE")
        result[name] = convert(text)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m drosh.analysis.ct")
    parser.add_argument("netlist", nargs="+", help="SPICE files, the top subcircuit among them")
    parser.add_argument("--top", required=True)
    parser.add_argument("--net", action="append", required=True, help="net of the node, repeated")
    parser.add_argument("--bias", action="append", default=[], help="PORT=VOLTS for every port")
    parser.add_argument("--gain", action="append", default=[], help="NET=A of a bootstrapped net")
    parser.add_argument("--ca", default="1p", help="C_a")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args(argv)
    try:
        for path in map(Path, args.netlist):
            if not path.is_file():
                raise NetlistError(f"{path} not found")
        text = "\n".join(Path(path).read_text() for path in args.netlist)
        bias = _assignments(args.bias, str, "bias")
        for port, level in bias.items():
            value(level)
        gains = _assignments(args.gain, float, "gain")
        found = terms(text, args.top, args.net, bias, args.corner, args.vdd, args.temp)
        total = c_total(found, value(args.ca), gains)
    except (NetlistError, SimulationError, EquationError, KitError, ValueError) as error:
        print(f"drosh.analysis.ct: {error}", file=sys.stderr)
        return 1

    for term, weighted in zip(total.terms, total.weighted):
        print(f"{term.name:32s} {term.kind:9s} {term.net:16s} {term.farads * 1e15:10.4f} fF"
              f" {weighted * 1e15:10.4f} fF")
    for kind, farads in sorted(total.by_kind().items()):
        print(f"ct_{kind}_ff = {farads * 1e15:.6g}")
    print(f"ct_less_ca_ff = {total.less_ca * 1e15:.6g}")
    print(f"ct_ff = {total.total * 1e15:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
