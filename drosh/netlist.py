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
