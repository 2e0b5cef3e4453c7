# ------------------------------------------------------------------------------
# drosh/netlist.py      Devices of a flat subcircuit and their nets
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict = field(default_factory=dict)


PARAMETER = re.compile(r"([A-Za-z_]\w*)=(\S+)\Z")


def _lines(text):
    """Statements with continuation lines joined and comments dropped."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
            continue
        joined.append((number, stripped))
    return joined


def _device(number, line):
    tokens = line.replace(" = ", "=").split()
    position = next((k for k, token in enumerate(tokens) if "=" in token), len(tokens))
    head, tail = tokens[:position], tokens[position:]
    if len(head) < 3:
        raise NetlistError(f"line {number}: instance without nets and a model: {line}")
    params = {}
    for token in tail:
        match = PARAMETER.match(token)
        if not match:
            raise NetlistError(f"line {number}: parameter {token!r} is not name=value")
        params[match.group(1).lower()] = match.group(2)
    return Device(head[0], head[1:-1], head[-1], params)


def subcircuit(text, name):
    """Ports and instances of subcircuit `name`."""
    ports, devices, inside = None, [], False
    for number, line in _lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            tokens = line.split()
            if len(tokens) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            inside = tokens[1] == name
            if inside:
                ports = [token for token in tokens[2:] if "=" not in token]
            continue
        if word == ".ends":
            if inside:
                return ports, devices
            continue
        if inside and word[0] == "x":
            devices.append(_device(number, line))
        elif inside and word[0] not in "rc":
            raise NetlistError(f"line {number}: unexpected statement in {name}: {line}")
    if ports is None:
        raise NetlistError(f"no subcircuit {name}")
    raise NetlistError(f"subcircuit {name} has no .ends")


def on_port(net, port):
    """True where `net` is the port itself or a piece of it after extraction."""
    return net == port or net.startswith(port + "__")


# ------------------------------------------------------------------------------
# Hierarchy
# ------------------------------------------------------------------------------

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE  = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*\Z",
                    re.IGNORECASE)
GROUND = {"0", "gnd"}


def value(text):
    """A SPICE number with its scale suffix."""
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    number, suffix = match.groups()
    return float(number) * SUFFIX.get((suffix or "").lower(), 1.0)


@dataclass
class Leaf:
    """A device of the flattened netlist; nets are named from the top down."""
    path: tuple
    kind: str
    nets: list
    model: str = ""
    value: float = 0.0


def definitions(text):
    """Every subcircuit of `text`: name -> (ports, statements)."""
    found, current = {}, None
    for number, line in _lines(text):
        tokens = line.split()
        word = tokens[0].lower()
        if word == ".subckt":
            if len(tokens) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside {current}")
            current = tokens[1]
            if current in found:
                raise NetlistError(f"line {number}: subcircuit {current} defined twice")
            found[current] = ([token for token in tokens[2:] if "=" not in token], [])
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif current is not None:
            if word[0] not in "xrc":
                raise NetlistError(f"line {number}: unexpected statement in {current}: {line}")
            found[current][1].append((number, line))
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found


def _passive(number, line):
    tokens = line.split()
    if len(tokens) < 4 or "=" in "".join(tokens[:4]):
        raise NetlistError(f"line {number}: {tokens[0]} needs two nets and a value: {line}")
    return tokens[1:3], value(tokens[3])


def flatten(text, top):
    """Ports of `top` and its leaves, with subcircuits of `text` expanded.

    A leaf is an instance of a model that `text` does not define, a resistor or
    a capacitor. Nets inside an instance are named path.net, and ports keep the
    names of the nets they are joined to.
    """
    cells = definitions(text)
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")

    leaves = []

    def expand(name, path, binding, stack):
        ports, statements = cells[name]

        def net(local):
            if local in binding:
                return binding[local]
            if local.lower() in GROUND:
                return "0"
            return ".".join(path + (local,)) if path else local

        for number, line in statements:
            kind = line[0].lower()
            here = path + (line.split()[0].lower(),)
            if kind in "rc":
                nets, amount = _passive(number, line)
                leaves.append(Leaf(here, kind, [net(item) for item in nets], value=amount))
                continue
            device = _device(number, line)
            if device.model not in cells:
                leaves.append(Leaf(here, "x", [net(item) for item in device.nets], device.model))
                continue
            if device.model in stack:
                raise NetlistError(f"line {number}: {device.model} instantiates itself")
            inner = cells[device.model][0]
            if len(inner) != len(device.nets):
                raise NetlistError(f"line {number}: {device.name} gives {len(device.nets)} nets "
                                   f"to {device.model}, which has {len(inner)} ports")
            expand(device.model, here,
                   {port: net(item) for port, item in zip(inner, device.nets)},
                   stack | {device.model})

    ports = cells[top][0]
    expand(top, (), {port: port for port in ports}, {top})
    return ports, leaves
