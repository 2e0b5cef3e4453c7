# ------------------------------------------------------------------------------
# drosh/analysis/logic.py      Synthesised phase generator netlist and VDDD current
# ------------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from drosh.bench import SimulationError, compose, figures, ngspice
from drosh.kit import Kit, KitError

ROOT    = Path(__file__).resolve().parents[2]
BENCH   = ROOT / "benches" / "logic_current.sp"
CORNERS = ROOT / "signoff" / "chopper.limits.toml"

LIBRARY = "sky130_fd_sc_hd"
LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
TOP     = "phase_gen"
PORTS   = ["clk", "rst_n", "vg1", "vg2", "vg3", "vg4"]
SUPPLY  = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vssd", "VNB": "vssd"}
CLOCK   = "sky130_fd_sc_hd__clkbuf_1"

# Conditions of benches/logic_current.sp, which tests/test_synth.py holds to the deck
TICK_RATE = 1.28e6
LOAD      = 0.005       # pF on each output
SLEW      = 0.05        # ns, for the Liberty power tables

# The first SKIP ticks after reset release run on a 20 ns clock, so that the
# window opens one tick ahead of the swap at tick 64 without simulating the
# whole first half period at 1.28 MHz.
SKIP      = 62
FAST      = 20e-9

# Output edges from the window's first rising clock edge (tick 63), from TON = 3
# and DEAD = 1 of rtl/phase_gen.v; a run whose phases are off by a tick reports
# no current.
EDGES     = {"vg3_rise_edge": 1, "vg1_fall_edge": 2, "vg2_rise_edge": 3, "vg3_fall_edge": 4}
CURRENTS  = ("logic_vddd_ua", "clock_vddd_ua")
EDGE_SLIP = 0.05
WORKERS   = 4


class LogicError(Exception):
    pass


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

COMMENT = re.compile(r"/\*.*?\*/", re.DOTALL)
TOKEN   = re.compile(r'"[^"]*"|[^\s(){}:;,"]+|[(){}:;,]')


@dataclass
class Group:
    name: str
    args: list
    attrs: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, name):
        return [group for group in self.groups if group.name == name]


def _plain(token):
    return token[1:-1] if token.startswith('"') else token


def _parse(tokens, at, group):
    while at < len(tokens):
        name = tokens[at]
        if name == "}":
            return at + 1
        follow = tokens[at + 1] if at + 1 < len(tokens) else None
        if follow == ":":
            end = tokens.index(";", at + 2)
            group.attrs[name] = _plain(" ".join(tokens[at + 2:end]))
            at = end + 1
        elif follow == "(":
            end = tokens.index(")", at + 2)
            args = [_plain(token) for token in tokens[at + 2:end] if token != ","]
            if end + 1 < len(tokens) and tokens[end + 1] == "{":
                child = Group(name, args)
                at = _parse(tokens, end + 2, child)
                group.groups.append(child)
            else:
                group.attrs[name] = args
                at = end + 1 + (end + 1 < len(tokens) and tokens[end + 1] == ";")
        else:
            raise LogicError(f"Liberty: {follow!r} after {name!r}")
    return at


# Power tables index the input slew first and the output load second, as the
# kit's templates declare them; a template declared otherwise stops the reader.
SLEW_VARIABLE = "input_transition_time"
LOAD_VARIABLE = "total_output_net_capacitance"


@dataclass
class Table:
    slews: np.ndarray
    loads: np.ndarray
    values: np.ndarray

    @classmethod
    def of(cls, group, units, templates):
        template = group.args[0] if group.args else "scalar"
        variables = templates.get(template)
        if variables is not None and variables != [SLEW_VARIABLE, LOAD_VARIABLE][:len(variables)]:
            raise LogicError(f"Liberty: table template {template} indexes {variables}, "
                             f"not {SLEW_VARIABLE} and {LOAD_VARIABLE}")
        values = np.array([[float(item) for item in row.split(",")] for row in group.attrs["values"]])
        index = [np.array([float(item) for item in group.attrs[key][0].split(",")])
                 for key in ("index_1", "index_2") if key in group.attrs]
        slews = index[0] * units.time if index else np.zeros(1)
        loads = index[1] * units.capacitance if len(index) > 1 else np.zeros(1)
        return cls(slews, loads, values.reshape(len(slews), len(loads)) * units.energy)

    def at(self, slew, load):
        rows = [np.interp(load, self.loads, row) for row in self.values]
        return float(np.interp(slew, self.slews, rows))


@dataclass
class Arc:
    related: str
    rise: Table
    fall: Table

    def energy(self, slew, load):
        """Mean energy of one transition in pJ; the split load terms cancel."""
        return (self.rise.at(slew, load) + self.fall.at(slew, load)) / 2


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float
    function: str | None
    arcs: list


@dataclass
class Cell:
    name: str
    pins: dict
    leakage: float
    flop: dict | None

    @classmethod
    def of(cls, group, units, templates):
        pins = {}
        for pin in group.all("pin"):
            arcs = []
            for power in pin.all("internal_power"):
                tables = {table.name: Table.of(table, units, templates) for table in power.groups}
                if "rise_power" in tables and "fall_power" in tables:
                    arcs.append(Arc(power.attrs.get("related_pin", ""),
                                    tables["rise_power"], tables["fall_power"]))
            pins[pin.args[0]] = Pin(pin.args[0], pin.attrs["direction"],
                                    float(pin.attrs.get("capacitance", 0)) * units.capacitance,
                                    pin.attrs.get("function"), arcs)
        flops = group.all("ff")
        flop = None
        if flops:
            flop = dict(flops[0].attrs, state=flops[0].args[0], inverse=flops[0].args[1])
        leakage = float(group.attrs.get("cell_leakage_power", 0)) * units.leakage
        return cls(group.args[0], pins, leakage, flop)

    def inputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "input"]

    def outputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "output"]

    def output_arcs(self, pin):
        """Arcs of an output, from the clock alone for a flip-flop."""
        if self.flop:
            return [arc for arc in pin.arcs if arc.related == self.flop["clocked_on"]]
        return pin.arcs


def liberty_cells(path, names):
    """Cells of a Liberty file by name, in pF, ns, pJ and nW whatever units the file declares."""
    try:
        text = COMMENT.sub(" ", Path(path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise LogicError(f"no Liberty file: {error}") from None
    units, templates = liberty_units(text, path)
    cells = {}
    for name in sorted(names):
        start = text.find(f'cell ("{name}")')
        if start < 0:
            raise LogicError(f"{name} is not in {path}")
        depth = 0
        for brace in re.finditer(r"[{}]", text[start:]):
            depth += 1 if brace.group() == "{" else -1
            if depth == 0:
                break
        else:
            raise LogicError(f"cell {name} of {path} is not closed")
        block = text[start:start + brace.end()].replace("\\\n", " ")
        root = Group("", [])
        try:
            _parse(TOKEN.findall(block), 0, root)
            cells[name] = Cell.of(root.groups[0], units, templates)
        except (ValueError, IndexError, KeyError) as error:
            raise LogicError(f"cell {name} of {path} is unreadable: {error!r}") from None
    return cells


# ------------------------------------------------------------------------------
# Liberty units
# ------------------------------------------------------------------------------

# The reader keeps capacitance in pF, time in ns, voltage in V, energy in pJ
# and leakage in nW, and scales each figure of the file from the units its
# library group declares. Liberty declares no unit for the internal_power
# tables: they are energies in capacitive_load_unit times voltage_unit squared,
# which is pF V^2 = pJ in the kit's files.
PREFIXES  = {"k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
UNIT      = re.compile(r"(1|10|100)([kmunpf]?)([a-z]+)", re.IGNORECASE)
READ      = {"time_unit": ("s", 1e-9), "voltage_unit": ("V", 1.0), "leakage_power_unit": ("W", 1e-9)}
LOADS     = {"ff": 1e-3, "pf": 1.0}

# Liberty's defaults where the library declares none; capacitance and leakage
# have none, so a file without them stops the reader.
DEFAULTS  = {"time_unit": "1ns", "voltage_unit": "1V"}

# Units of figures the reader does not take
UNUSED    = {"current_unit", "pulling_resistance_unit", "resistance_unit", "distance_unit"}


@dataclass
class Units:
    capacitance: float
    time: float
    voltage: float
    leakage: float

    @property
    def energy(self):
        return self.capacitance * self.voltage**2


def _unit(name, text, path):
    base, scale = READ[name]
    match = UNIT.fullmatch(text.strip())
    if not match or match.group(3).lower() != base.lower():
        raise LogicError(f"Liberty: {path} declares {name} {text!r}, not a unit the reader knows")
    multiple, prefix, _ = match.groups()
    return int(multiple) * PREFIXES[prefix.lower()] / scale


def _load_unit(value, path):
    if not isinstance(value, list) or len(value) != 2 or value[1].lower() not in LOADS:
        raise LogicError(f"Liberty: {path} declares capacitive_load_unit {value!r}, not a unit the reader knows")
    try:
        size = float(value[0])
    except ValueError:
        size = math.nan
    if not math.isfinite(size) or size <= 0:
        raise LogicError(f"Liberty: {path} declares capacitive_load_unit {value!r}, not a unit the reader knows")
    return size * LOADS[value[1].lower()]


def liberty_units(text, path):
    """Units of a Liberty text without comments, and its power table templates by name."""
    first = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    head = text[:first.start() if first else len(text)].replace("\\\n", " ")
    root = Group("", [])
    try:
        _parse(TOKEN.findall(head), 0, root)
    except (ValueError, IndexError) as error:
        raise LogicError(f"Liberty: the library header of {path} is unreadable: {error!r}") from None
    libraries = root.all("library")
    if len(libraries) != 1:
        raise LogicError(f"Liberty: {path} holds no library group")
    attrs = libraries[0].attrs
    for name in attrs:
        if name.endswith("_unit") and name not in READ and name not in UNUSED and name != "capacitive_load_unit":
            raise LogicError(f"Liberty: {path} declares {name}, not a unit the reader knows")
    for name in ("capacitive_load_unit", "leakage_power_unit"):
        if name not in attrs:
            raise LogicError(f"Liberty: {path} declares no {name}")
    units = Units(capacitance=_load_unit(attrs["capacitive_load_unit"], path),
                  time=_unit("time_unit", attrs.get("time_unit", DEFAULTS["time_unit"]), path),
                  voltage=_unit("voltage_unit", attrs.get("voltage_unit", DEFAULTS["voltage_unit"]), path),
                  leakage=_unit("leakage_power_unit", attrs["leakage_power_unit"], path))
    templates = {group.args[0]: [group.attrs[key] for key in ("variable_1", "variable_2", "variable_3")
                                 if key in group.attrs]
                 for group in libraries[0].all("power_lut_template") if group.args}
    return units, templates


# ------------------------------------------------------------------------------
# Liberty functions
# ------------------------------------------------------------------------------

FUNCTION = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01!'&*|+^()])")


def logic_function(text):
    """A Liberty function as a callable of a dict of pin values."""
    tokens, at = [], 0
    while at < len(text.rstrip()):
        match = FUNCTION.match(text, at)
        if not match:
            raise LogicError(f"unreadable function {text!r}")
        tokens.append(match.group(1))
        at = match.end()
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either():
        terms = [product()]
        while peek() in ("|", "+"):
            take()
            terms.append(product())
        return terms[0] if len(terms) == 1 else lambda v, t=terms: int(any(term(v) for term in t))

    # A space between operands is a product as well
    def product():
        terms = [parity()]
        while peek() is not None and peek() not in ("|", "+", ")"):
            if peek() in ("&", "*"):
                take()
            terms.append(parity())
        return terms[0] if len(terms) == 1 else lambda v, t=terms: int(all(term(v) for term in t))

    # Liberty binds ^ tighter than &
    def parity():
        terms = [unary()]
        while peek() == "^":
            take()
            terms.append(unary())
        return terms[0] if len(terms) == 1 else lambda v, t=terms: sum(term(v) for term in t) % 2

    def unary():
        if peek() == "!":
            take()
            inner = unary()
            return lambda v, f=inner: 1 - f(v)
        term = primary()
        while peek() == "'":
            take()
            term = (lambda f: lambda v: 1 - f(v))(term)
        return term

    def primary():
        token = take() if peek() is not None else None
        if token == "(":
            inner = either()
            if peek() != ")":
                raise LogicError(f"unbalanced function {text!r}")
            take()
            return inner
        if token in ("0", "1"):
            return lambda v, c=int(token): c
        if token and re.match(r"[A-Za-z_]", token):
            return lambda v, n=token: v[n]
        raise LogicError(f"unreadable function {text!r}")

    result = either()
    if position != len(tokens):
        raise LogicError(f"unreadable function {text!r}")
    return result


# ------------------------------------------------------------------------------
# Synthesised netlist
# ------------------------------------------------------------------------------

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Design:
    ports: dict
    instances: list
    names: dict

    @classmethod
    def read(cls, path):
        try:
            module = json.loads(Path(path).read_text())["modules"][TOP]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise LogicError(f"no module {TOP} in {path}: {error!r}") from None
        try:
            return cls._module(module, path)
        except (KeyError, IndexError, TypeError, AttributeError) as error:
            raise LogicError(f"{TOP} in {path} is unreadable: {error!r}") from None

    @classmethod
    def _module(cls, module, path):
        ports = {name: port["bits"][0] for name, port in module["ports"].items()}
        if sorted(ports) != sorted(PORTS):
            raise LogicError(f"{TOP} has ports {sorted(ports)}, not {sorted(PORTS)}")
        if len(set(ports.values())) != len(ports) or not all(isinstance(bit, int) for bit in ports.values()):
            raise LogicError(f"ports of {TOP} share a net or are tied to a constant")

        # Ports name their nets first, then the public wires of the RTL
        names, taken = {}, set()
        for name, bit in ports.items():
            names[bit] = name
            taken.add(name)
        netnames = sorted(module["netnames"].items(), key=lambda item: (item[1]["hide_name"], item[0]))
        for name, net in netnames:
            for index, bit in enumerate(net["bits"]):
                if not isinstance(bit, int) or bit in names:
                    continue
                label = name if net["hide_name"] == 0 else f"n{bit}"
                if len(net["bits"]) > 1 and net["hide_name"] == 0:
                    label = f"{name}_{index}"
                label = re.sub(r"\W", "_", label)
                while label in taken:
                    label += "_"
                names[bit] = label
                taken.add(label)

        instances = []
        for number, cell in enumerate(module["cells"].values(), start=1):
            if not cell["type"].startswith(f"{LIBRARY}__"):
                raise LogicError(f"unmapped cell {cell['type']} in {path}")
            pins = {}
            for pin, bits in cell["connections"].items():
                if len(bits) != 1 or not isinstance(bits[0], int):
                    raise LogicError(f"{cell['type']} pin {pin} is tied to {bits}")
                pins[pin] = bits[0]
            instances.append(Instance(f"X{number}", cell["type"], pins))
        return cls(ports, instances, names)

    def cells(self):
        return {instance.cell for instance in self.instances}

    def check(self, cells):
        """Every cell input driven by one output or by a port."""
        drivers = {self.ports[name]: name for name in ("clk", "rst_n")}
        for instance in self.instances:
            for pin in cells[instance.cell].outputs():
                bit = instance.pins.get(pin.name)
                if bit is None:
                    continue
                if bit in drivers:
                    raise LogicError(f"net {self.names[bit]} has two drivers")
                drivers[bit] = f"{instance.name}.{pin.name}"
        for instance in self.instances:
            for pin in cells[instance.cell].inputs():
                bit = instance.pins.get(pin.name)
                if bit is None or bit not in drivers:
                    raise LogicError(f"input {pin.name} of {instance.name} ({instance.cell}) floats")
        for name in ("vg1", "vg2", "vg3", "vg4"):
            if self.ports[name] not in drivers:
                raise LogicError(f"output {name} is not driven")


def kit_subckts(path):
    """Cell subcircuits of a SPICE file by name, as pins and text."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LogicError(f"no cell netlist: {error}") from None
    found = {}
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for at, line in enumerate(lines):
        if line.lower().startswith(".subckt"):
            words = line.split()
            end = next((index for index in range(at, len(lines)) if lines[index].lower().startswith(".ends")), None)
            if end is None:
                raise LogicError(f"subcircuit {words[1]} of {path} has no .ends")
            found[words[1]] = (words[2:], "\n".join(lines[at:end + 1]))
    return found


def write_spice(design, subckts):
    lines = [f".subckt {TOP} {' '.join(PORTS)} vddd vssd"]
    for instance in design.instances:
        if instance.cell not in subckts:
            raise LogicError(f"{instance.cell} has no subcircuit in the kit")
        order, _ = subckts[instance.cell]
        extra = set(instance.pins) - set(order)
        if extra:
            raise LogicError(f"{instance.cell} has no pins {sorted(extra)} in the kit")
        nodes = []
        for pin in order:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in instance.pins:
                nodes.append(design.names[instance.pins[pin]])
            else:
                nodes.append(f"{instance.name.lower()}_{pin.lower()}")
        lines.append(f"{instance.name} {' '.join(nodes)} {instance.cell}")
    lines.append(f".ends {TOP}")
    return "\n".join(lines) + "\n"


def kit_paths(kit):
    library = kit.root / "libs.ref" / LIBRARY
    return library / "spice" / f"{LIBRARY}.spice", library / "lib" / LIBERTY


# ------------------------------------------------------------------------------
# Zero-delay logic run
# ------------------------------------------------------------------------------

def simulate(design, cells, ticks, skip=SKIP):
    """Rises and falls of every net over ticks clock periods, after skip ticks from reset release."""
    values = {bit: 0 for bit in design.names}
    states = {}
    functions = {}
    for instance in design.instances:
        cell = cells[instance.cell]
        for pin in cell.outputs():
            if pin.name in instance.pins:
                functions[(instance.name, pin.name)] = logic_function(pin.function)
        if cell.flop:
            states[instance.name] = 0
            for key in ("clear", "preset", "next_state"):
                if key in cell.flop:
                    functions[(instance.name, key)] = logic_function(cell.flop[key])
    flops = [instance for instance in design.instances if cells[instance.cell].flop]

    def local(instance):
        pins = {pin: values[bit] for pin, bit in instance.pins.items()}
        flop = cells[instance.cell].flop
        if flop:
            pins[flop["state"]] = states[instance.name]
            pins[flop["inverse"]] = 1 - states[instance.name]
        return pins

    def settle():
        for _ in range(len(design.instances) + 2):
            changed = False
            for instance in flops:
                pins = local(instance)
                if (instance.name, "clear") in functions and functions[(instance.name, "clear")](pins):
                    states[instance.name] = 0
                elif (instance.name, "preset") in functions and functions[(instance.name, "preset")](pins):
                    states[instance.name] = 1
            for instance in design.instances:
                pins = local(instance)
                for pin in cells[instance.cell].outputs():
                    if pin.name not in instance.pins:
                        continue
                    value = functions[(instance.name, pin.name)](pins)
                    bit = instance.pins[pin.name]
                    if values[bit] != value:
                        values[bit] = value
                        changed = True
            if not changed:
                return
        raise LogicError("the netlist does not settle")

    clock, reset = design.ports["clk"], design.ports["rst_n"]
    settle()
    values[reset] = 1
    settle()

    rises = {bit: 0 for bit in values}
    falls = {bit: 0 for bit in values}

    def step(bit, level):
        before = dict(values)
        values[bit] = level
        if bit == clock and level:
            sampled = {instance.name: functions[(instance.name, "next_state")](local(instance))
                       for instance in flops}
            states.update(sampled)
        settle()
        for net, value in values.items():
            if value > before[net]:
                rises[net] += 1
            elif value < before[net]:
                falls[net] += 1

    for _ in range(skip):
        step(clock, 1)
        step(clock, 0)
    for net in values:
        rises[net] = falls[net] = 0

    for _ in range(ticks):
        step(clock, 1)
        step(clock, 0)
    return rises, falls


# ------------------------------------------------------------------------------
# Hand estimate
# ------------------------------------------------------------------------------

@dataclass
class Net:
    name: str
    rises: int
    falls: int
    capacitance: float
    internal: float
    energy: float


def estimate(design, cells, ticks, vdd, slew=SLEW, load=LOAD, skip=SKIP):
    """Energy of every net from Liberty pin caps and power tables, and the currents."""
    rises, falls = simulate(design, cells, ticks, skip)
    clock = design.ports["clk"]
    outputs = {design.ports[name] for name in ("vg1", "vg2", "vg3", "vg4")}

    drivers, loads = {}, {bit: [] for bit in design.names}
    for instance in design.instances:
        cell = cells[instance.cell]
        for pin in cell.outputs():
            if pin.name in instance.pins:
                drivers[instance.pins[pin.name]] = (cell, pin)
        for pin in cell.inputs():
            loads[instance.pins[pin.name]].append(pin)

    # Charge of a rise is C V from VDDD, so its energy is C V^2. The input pins'
    # own tables cover the clock inverters inside each flip-flop.
    nets, leakage = [], sum(cells[instance.cell].leakage for instance in design.instances)
    for bit, name in design.names.items():
        toggles = rises[bit] + falls[bit]
        pin_cap = sum(pin.capacitance for pin in loads[bit])
        net_load = pin_cap + (load if bit in outputs else 0)
        internal = sum(np.mean([arc.energy(slew, 0) for arc in pin.arcs]) for pin in loads[bit] if pin.arcs)
        if bit in drivers:
            cell, pin = drivers[bit]
            arcs = cell.output_arcs(pin)
            if arcs:
                internal += np.mean([arc.energy(slew, net_load) for arc in arcs])
        charged = 0 if bit == clock else rises[bit] * net_load * vdd**2
        nets.append(Net(name, rises[bit], falls[bit], net_load, internal, charged + toggles * internal))

    # Clock net, charged by the clock cell on VCLK
    buffer = cells[CLOCK]
    clock_pin = next(pin for pin in buffer.outputs())
    clock_cap = sum(pin.capacitance for pin in loads[clock])
    clock_energy = (rises[clock] * clock_cap * vdd**2
                    + (rises[clock] + falls[clock]) * np.mean([arc.energy(slew, clock_cap)
                                                              for arc in clock_pin.arcs]))

    # Energies in pJ and leakage in nW, as the Liberty reader keeps them
    window = ticks / TICK_RATE

    def microamps(energy, power):
        return float((energy * 1e-12 / window + power * 1e-9) / vdd * 1e6)

    dynamic = microamps(sum(net.energy for net in nets), 0)
    static = microamps(0, leakage)
    return {
        "nets": sorted(nets, key=lambda net: -net.energy),
        "ticks": ticks,
        "dynamic_ua": dynamic,
        "leakage_ua": static,
        "logic_vddd_ua": dynamic + static,
        "clock_vddd_ua": microamps(clock_energy, buffer.leakage),
    }


def estimate_report(results, vdd, slew, load):
    lines = [f"Hand estimate at {vdd:.2f} V from {LIBERTY}",
             f"input slew {slew} ns, output load {load * 1e3:.1f} fF, zero-delay toggles", ""]
    for result in results:
        lines.append(f"Window of {result['ticks']} ticks from tick {SKIP + 1} after reset release")
        lines.append(f"{'net':<14}{'rises':>7}{'falls':>7}{'C_load fF':>11}{'E_int fJ':>10}{'E fJ':>9}")
        for net in result["nets"]:
            if net.rises + net.falls == 0:
                continue
            lines.append(f"{net.name:<14}{net.rises:>7}{net.falls:>7}{net.capacitance * 1e3:>11.2f}"
                         f"{net.internal * 1e3:>10.2f}{net.energy * 1e3:>9.1f}")
        for key in ("dynamic_ua", "leakage_ua", "logic_vddd_ua", "clock_vddd_ua"):
            lines.append(f"{key} = {result[key]:.4g}")
        lines.append("")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Transistor-level run
# ------------------------------------------------------------------------------

def corners(path=CORNERS):
    table = tomllib.loads(Path(path).read_text())
    return {corner["name"]: (corner["process"], corner["params"]["vddd"], corner["temp"])
            for corner in table["corner"]}


def echoed(log, names):
    """One finite value of each name from the echoed lines of a bench log.

    meas prints its own result lines with the window after the value, so
    only the echoed lines are read.
    """
    found = figures("\n".join(line for line in log.splitlines() if line.split("=")[0].strip() in names))
    result = {}
    for name in names:
        values = found.get(name, [])
        if len(values) != 1 or not math.isfinite(values[0]):
            raise SimulationError(f"the log holds {len(values)} readable values of {name}")
        result[name] = values[0]
    return result


def read(log):
    """Currents of a bench log, after the output edges are checked."""
    result = echoed(log, CURRENTS + tuple(EDGES))
    for name in CURRENTS:
        if result[name] <= 0:
            raise SimulationError(f"{name} = {result[name]} is not a current drawn from the supply")
    for name, edge in EDGES.items():
        if abs(result[name] - edge) > EDGE_SLIP:
            raise SimulationError(f"{name} = {result[name]:.3f}, not {edge}")
    return result


def cell_subckts(kit, cells=None):
    """The kit's cell subcircuits, with the extracted ones of a folder in their place."""
    spice, _ = kit_paths(kit)
    subckts = kit_subckts(spice)
    if cells is not None:
        extracted = sorted(Path(cells).glob("*.spice"))
        if not extracted:
            raise LogicError(f"no cell netlists in {cells}")
        for path in extracted:
            for name, (pins, text) in kit_subckts(path).items():
                if name in subckts and pins != subckts[name][0]:
                    raise LogicError(f"{name} of {path} has pins {pins}, not the kit's {subckts[name][0]}")
                subckts[name] = (pins, text)
    return subckts


def deck(netlist, ticks, corner, kit, cells=None):
    """The bench deck, with the kit's cells or the extracted ones of a folder."""
    process, vddd, temp = corner
    subckts = cell_subckts(kit, cells)
    used = {line.split()[-1] for line in netlist.splitlines() if line[:1] in "Xx"} | {CLOCK}
    missing = used - set(subckts)
    if missing:
        raise LogicError(f"no subcircuit in the kit for {sorted(missing)}")
    cells = [f".param ticks={ticks} skip={SKIP} fast={FAST}", netlist] + [subckts[name][1] for name in sorted(used)]
    return compose(BENCH.read_text(), cells, process, vddd, temp, kit)


def run(netlist, ticks, corner, kit, folder, cells=None, timeout=900):
    start = time.monotonic()
    Path(folder).mkdir(parents=True, exist_ok=True)
    result = read(ngspice(deck(netlist, ticks, corner, kit, cells), folder, timeout))
    result["run_s"] = time.monotonic() - start
    return result


# ------------------------------------------------------------------------------
# Energy of one flip-flop a clock cycle
# ------------------------------------------------------------------------------

# benches/dfrtp_energy.sp clocks two of FLOP, with D low and with D high, each
# on a supply of its own. A linear edge of 100 ps reads 60 ps between the 20 %
# and 80 % slew thresholds of the kit's Liberty, the slew its tables index.
FLOP          = "sky130_fd_sc_hd__dfrtp_1"
ENERGY_BENCH  = ROOT / "benches" / "dfrtp_energy.sp"
ENERGY_SLEW   = 0.06
ENERGY_VDD    = 1.8
ENERGY_TEMP   = 27
ENERGIES      = ("d_low_cycle_fj", "d_high_cycle_fj", "d_low_leak_na", "d_high_leak_na")
FLOP_NODES    = {"XD0": {"CLK": "clk", "D": "vssd", "RESET_B": "reset_b", "VGND": "vssd", "VNB": "vssd",
                         "VPB": "vddd0", "VPWR": "vddd0", "Q": "q0"},
                 "XD1": {"CLK": "clk", "D": "dhigh", "RESET_B": "reset_b", "VGND": "vssd", "VNB": "vssd",
                         "VPB": "vddd1", "VPWR": "vddd1", "Q": "q1"}}


def clock_energy(cell, slew=ENERGY_SLEW):
    """Internal energy of one rise and one fall of a flip-flop's clock pin, in pJ.

    The clock pin's own internal_power tables give the energy of each edge at
    the input slew; with D steady Q holds, so no output arc adds to it.
    """
    if not cell.flop:
        raise LogicError(f"{cell.name} is not a flip-flop")
    pin = cell.pins.get(cell.flop["clocked_on"])
    if pin is None or not pin.arcs:
        raise LogicError(f"the clock pin of {cell.name} has no internal power tables")
    return 2 * float(np.mean([arc.energy(slew, 0) for arc in pin.arcs]))


def energy_deck(kit, cells=None, lines=None):
    """The energy bench with the two flip-flops, or with lines of a test in their place."""
    if lines is None:
        subckts = cell_subckts(kit, cells)
        if FLOP not in subckts:
            raise LogicError(f"no subcircuit {FLOP} in the kit")
        if cells is not None and not any(FLOP in kit_subckts(path) for path in Path(cells).glob("*.spice")):
            raise LogicError(f"no subcircuit {FLOP} in {cells}")
        pins, text = subckts[FLOP]
        lines = []
        for name, nodes in FLOP_NODES.items():
            if sorted(pins) != sorted(nodes):
                raise LogicError(f"{FLOP} has pins {pins}, not {sorted(nodes)}")
            lines.append(f"{name} {' '.join(nodes[pin] for pin in pins)} {FLOP}")
        lines.append(text)
    return compose(ENERGY_BENCH.read_text(), lines, "tt", ENERGY_VDD, ENERGY_TEMP, kit)


def read_energy(log):
    """Energies a cycle in fJ and leakages in nA of an energy bench log."""
    result = echoed(log, ENERGIES)
    for name in ("d_low_cycle_fj", "d_high_cycle_fj"):
        if result[name] <= 0:
            raise SimulationError(f"{name} = {result[name]} is not energy drawn from the supply")
    return result


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _spice(args, kit):
    design = Design.read(args.json)
    spice, liberty = kit_paths(kit)
    design.check(liberty_cells(liberty, design.cells()))
    Path(args.out).write_text(write_spice(design, kit_subckts(spice)))
    counts = {}
    for instance in design.instances:
        counts[instance.cell] = counts.get(instance.cell, 0) + 1
    for name in sorted(counts):
        print(f"{name:<32}{counts[name]:>4}")
    flops = sum(count for name, count in counts.items() if name.split("__")[1].startswith("df"))
    print(f"cells = {len(design.instances)}")
    print(f"flip_flops = {flops}")


def _current(args, kit):
    netlist = Path(args.netlist)
    if not netlist.is_file():
        raise LogicError(f"{netlist} not found")
    table = corners()
    names = list(table) if args.corner == ["all"] else args.corner
    for name in names:
        if name not in table:
            raise LogicError(f"no corner {name} in {CORNERS.name}")

    def one(name):
        folder = Path(args.runs) / f"{name}_{args.ticks}"
        return run(netlist.read_text(), args.ticks, table[name], kit, folder, args.cells, args.timeout)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(one, names))
    for name, result in zip(names, results):
        process, vddd, temp = table[name]
        print(f"{name:<8} {vddd:.2f} V {temp:>4} C  logic_vddd_ua = {result['logic_vddd_ua']:.4f}"
              f"  clock_vddd_ua = {result['clock_vddd_ua']:.4f}  run_s = {result['run_s']:.1f}")


def _estimate(args, kit):
    design = Design.read(args.json)
    _, liberty = kit_paths(kit)
    cells = liberty_cells(liberty, design.cells() | {CLOCK})
    design.check(cells)
    results = [estimate(design, cells, ticks, args.vdd) for ticks in args.ticks]
    print(estimate_report(results, args.vdd, SLEW, LOAD), end="")


def _energy(args, kit):
    _, liberty = kit_paths(kit)
    cell = liberty_cells(liberty, {FLOP})[FLOP]
    pin = cell.pins[cell.flop["clocked_on"]]
    rise = float(np.mean([arc.rise.at(ENERGY_SLEW, 0) for arc in pin.arcs]))
    fall = float(np.mean([arc.fall.at(ENERGY_SLEW, 0) for arc in pin.arcs]))
    print(f"{FLOP} at {ENERGY_VDD:.2f} V, {ENERGY_TEMP} C, clock slew {ENERGY_SLEW * 1e3:.0f} ps")
    print(f"liberty  clock rise {rise * 1e3:.2f} fJ + fall {fall * 1e3:.2f} fJ from {LIBERTY}")
    print(f"liberty_cycle_fj = {clock_energy(cell) * 1e3:.2f}")

    runs = [("kit", None)]
    for item in args.cells:
        label, _, folder = item.partition("=")
        if not label or not folder:
            raise LogicError(f"--cells {item!r} is not label=folder")
        if label in dict(runs):
            raise LogicError(f"--cells {item!r} repeats the label {label}")
        runs.append((label, folder))

    def one(run):
        label, folder = run
        place = Path(args.runs) / label
        place.mkdir(parents=True, exist_ok=True)
        return read_energy(ngspice(energy_deck(kit, folder), place, args.timeout))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(one, runs))
    for (label, _), result in zip(runs, results):
        print(f"{label:<10} d_low_cycle_fj = {result['d_low_cycle_fj']:.2f}"
              f"  d_high_cycle_fj = {result['d_high_cycle_fj']:.2f}"
              f"  leakage_na = {result['d_low_leak_na']:.4f} {result['d_high_leak_na']:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m drosh.analysis.logic")
    commands = parser.add_subparsers(dest="command", required=True)

    spice = commands.add_parser("spice", help="SPICE netlist of the cell instances")
    spice.add_argument("json", help="yosys JSON netlist")
    spice.add_argument("--out", required=True)

    current = commands.add_parser("current", help="transistor-level VDDD current")
    current.add_argument("netlist", help="SPICE netlist from the spice command")
    current.add_argument("--corner", nargs="+", default=["tt"], help="corner names, or all")
    current.add_argument("--ticks", type=int, default=8)
    current.add_argument("--runs", required=True, help="folder that gets one run folder per corner")
    current.add_argument("--cells", help="folder of extracted cell netlists in place of the kit's")
    current.add_argument("--timeout", type=int, default=900)

    hand = commands.add_parser("estimate", help="VDDD current from the Liberty tables")
    hand.add_argument("json", help="yosys JSON netlist")
    hand.add_argument("--ticks", type=int, nargs="+", default=[8, 128])
    hand.add_argument("--vdd", type=float, default=1.8)

    energy = commands.add_parser("energy", help=f"energy a clock cycle of one {FLOP} clocked alone")
    energy.add_argument("--runs", required=True, help="folder that gets one run folder per netlist")
    energy.add_argument("--cells", action="append", default=[], metavar="LABEL=FOLDER",
                        help="folder of extracted cell netlists, run after the kit's")
    energy.add_argument("--timeout", type=int, default=300)

    args = parser.parse_args(argv)
    try:
        kit = Kit.find("sky130A")
        {"spice": _spice, "current": _current, "estimate": _estimate,
         "energy": _energy}[args.command](args, kit)
    except (LogicError, SimulationError, KitError) as error:
        print(f"drosh.analysis.logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
