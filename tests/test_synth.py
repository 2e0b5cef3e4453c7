# ------------------------------------------------------------------------------
# tests/test_synth.py      Synthesised phase generator and its VDDD current
# ------------------------------------------------------------------------------

import json
import re
import shutil
import subprocess

import pytest

from drosh.analysis import logic
from drosh.bench import SimulationError
from drosh.kit import Kit

VDD   = 1.8
TICKS = 8

GOOD_LOG = """\
logic_avg           =  -2.164e-07 from=  1.953e-07 to=  6.445e-06
logic_vddd_ua = 0.2164
clock_vddd_ua = 0.0411
vg3_rise_edge = 1.00057
vg1_fall_edge = 2.00056
vg2_rise_edge = 3.00058
vg3_fall_edge = 4.00057
"""


@pytest.fixture
def design(cases):
    return logic.Design.read(cases / "synth" / "inverters.json")


@pytest.fixture
def cells(cases, design):
    return logic.liberty_cells(cases / "synth" / "inverters.lib", design.cells() | {logic.CLOCK})


# ------------------------------------------------------------------------------
# Liberty functions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, truth", [
    ("A^B",             lambda a, b, c: a ^ b),
    ("A'",              lambda a, b, c: 1 - a),
    ("A B",             lambda a, b, c: a & b),
    ("(A B)' + C",      lambda a, b, c: (1 - (a & b)) | c),
    ("!A&B | C",        lambda a, b, c: ((1 - a) & b) | c),
    ("A^B C",           lambda a, b, c: (a ^ b) & c),
    ("(A&B) | (!A&C)",  lambda a, b, c: b if a else c),
])
def test_function(text, truth):
    function = logic.logic_function(text)
    for value in range(8):
        a, b, c = value >> 2 & 1, value >> 1 & 1, value & 1
        assert function({"A": a, "B": b, "C": c}) == truth(a, b, c), (text, a, b, c)


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A | B)", "A $ B", "^A", "A B |"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.LogicError):
        logic.logic_function(text)


# ------------------------------------------------------------------------------
# Liberty units
# ------------------------------------------------------------------------------

# inverters_ff.lib holds the figures of inverters.lib in fF, ps, pW and fJ
def test_units_of_the_file(cases, design, cells):
    other = logic.liberty_cells(cases / "synth" / "inverters_ff.lib", design.cells() | {logic.CLOCK})
    for name, cell in cells.items():
        assert other[name].leakage == pytest.approx(cell.leakage, rel=1e-12)
        for pin in cell.pins:
            assert other[name].pins[pin].capacitance == pytest.approx(cell.pins[pin].capacitance, rel=1e-12)
    buffer, same = cells[logic.CLOCK].pins["X"].arcs[0], other[logic.CLOCK].pins["X"].arcs[0]
    for slew, load in ((0.01, 0.001), (0.05, 0.002), (1.5, 0.003)):
        assert same.energy(slew, load) == pytest.approx(buffer.energy(slew, load), rel=1e-12)

    mine, theirs = logic.estimate(design, cells, TICKS, VDD), logic.estimate(design, other, TICKS, VDD)
    for key in ("logic_vddd_ua", "clock_vddd_ua", "leakage_ua"):
        assert theirs[key] == pytest.approx(mine[key], rel=1e-12)


# Factors onto pF, ns, V, nW, and pJ for the energy of cap unit x voltage unit squared
@pytest.mark.parametrize("lines, factors", [
    ('capacitive_load_unit(1, "pf"); leakage_power_unit : "1nW";',           (1, 1, 1, 1, 1)),
    ('capacitive_load_unit(1, "ff"); leakage_power_unit : "1pW"; time_unit : "1ps";',
                                                                            (1e-3, 1e-3, 1, 1e-3, 1e-3)),
    ('capacitive_load_unit(10, "ff"); leakage_power_unit : "100pW"; time_unit : "10ps"; '
     'voltage_unit : "100mV";',                                             (1e-2, 1e-2, 0.1, 0.1, 1e-4)),
    ('capacitive_load_unit(1, "pf"); leakage_power_unit : "1uW"; voltage_unit : "1mV"; time_unit : "1ns";',
                                                                            (1, 1, 1e-3, 1e3, 1e-6)),
])
def test_unit_factors(lines, factors):
    units, _ = logic.liberty_units(f'library ("units") {{ {lines} }}', "units.lib")
    found = (units.capacitance, units.time, units.voltage, units.leakage, units.energy)
    assert found == pytest.approx(factors, rel=1e-12)


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ps";',                 'time_unit : "1 picosecond";',          "time_unit"),
    ('time_unit : "1ps";',                 'time_unit : "1pf";',                   "time_unit"),
    ('voltage_unit : "1V";',               'voltage_unit : "5V";',                 "voltage_unit"),
    ('leakage_power_unit : "1pW";',        'leakage_power_unit : "1pJ";',          "leakage_power_unit"),
    ('leakage_power_unit : "1pW";',        '',                                     "no leakage_power_unit"),
    ('capacitive_load_unit(1.0000000000, "ff");', 'capacitive_load_unit(1.0000000000, "nf");',
                                                                                   "capacitive_load_unit"),
    ('capacitive_load_unit(1.0000000000, "ff");', 'capacitive_load_unit(1.0000000000);',
                                                                                   "capacitive_load_unit"),
    ('capacitive_load_unit(1.0000000000, "ff");', 'capacitive_load_unit(-1, "ff");', "capacitive_load_unit"),
    ('capacitive_load_unit(1.0000000000, "ff");', 'capacitive_load_unit : "1ff";', "capacitive_load_unit"),
    ('capacitive_load_unit(1.0000000000, "ff");', '',                              "no capacitive_load_unit"),
    ('current_unit : "1uA";',              'internal_power_unit : "1fJ";',         "internal_power_unit"),
    ('variable_2 : "total_output_net_capacitance";', 'variable_2 : "input_net_transition";',
                                                                                   "power_outputs_1"),
])
def test_garbled_unit_fails(cases, design, tmp_path, old, new, message):
    text = (cases / "synth" / "inverters_ff.lib").read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(logic.LogicError, match=message) as error:
        logic.liberty_cells(path, design.cells() | {logic.CLOCK})
    assert "\n" not in str(error.value)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_read(design):
    assert design.cells() == {"sky130_fd_sc_hd__clkinv_1"}
    assert [instance.name for instance in design.instances] == ["X1", "X2", "X3", "X4"]
    order = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    spice = logic.write_spice(design, {"sky130_fd_sc_hd__clkinv_1": (order, "")})
    assert "X1 clk vssd vssd vddd vddd vg1 sky130_fd_sc_hd__clkinv_1" in spice.splitlines()
    assert spice.startswith(".subckt phase_gen clk rst_n vg1 vg2 vg3 vg4 vddd vssd\n")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="no module phase_gen"):
        logic.Design.read(tmp_path / "phase_gen.json")


def test_garbled_netlist_fails(cases, tmp_path):
    path = tmp_path / "phase_gen.json"
    path.write_text((cases / "synth" / "inverters.json").read_text()[:-40])
    with pytest.raises(logic.LogicError, match="no module phase_gen"):
        logic.Design.read(path)

    data = json.loads((cases / "synth" / "inverters.json").read_text())
    del data["modules"]["phase_gen"]["cells"]["$abc$3"]["connections"]
    path.write_text(json.dumps(data))
    with pytest.raises(logic.LogicError, match="unreadable"):
        logic.Design.read(path)


def test_undriven_input_fails(design, cells):
    design.check(cells)
    del design.instances[1]
    with pytest.raises(logic.LogicError, match="input A of X3"):
        design.check(cells)


# ------------------------------------------------------------------------------
# Bench log
# ------------------------------------------------------------------------------

def test_read_log():
    assert logic.read(GOOD_LOG) == {"logic_vddd_ua": 0.2164, "clock_vddd_ua": 0.0411,
                                    "vg3_rise_edge": 1.00057, "vg1_fall_edge": 2.00056,
                                    "vg2_rise_edge": 3.00058, "vg3_fall_edge": 4.00057}


@pytest.mark.parametrize("old, new, message", [
    ("clock_vddd_ua = 0.0411\n", "",                          "0 readable values of clock_vddd_ua"),
    ("logic_vddd_ua = 0.2164",   "logic_vddd_ua = -0.0012",   "not a current"),
    ("logic_vddd_ua = 0.2164",   "logic_vddd_ua = 0",         "not a current"),
    ("vg3_fall_edge = 4.00057",  "vg3_fall_edge = 5.00057",   "not 4"),
    ("vg1_fall_edge = 2.00056",  "vg1_fall_edge = 1.00056",   "not 2"),
    ("vg2_rise_edge = 3.00058",  "vg2_rise_edge = 3.06",      "not 3"),
    ("vg3_rise_edge = 1.00057",  "vg3_rise_edge = 0.94",      "not 1"),
])
def test_bad_log_fails(old, new, message):
    with pytest.raises(SimulationError, match=message):
        logic.read(GOOD_LOG.replace(old, new))


def test_bench_conditions(root):
    text = (root / "benches" / "logic_current.sp").read_text()
    assert f"tick={{1 / {logic.TICK_RATE / 1e6:g}meg}}" in text
    assert f"load={logic.LOAD * 1e3:g}f" in text


# ------------------------------------------------------------------------------
# Hand estimate
# ------------------------------------------------------------------------------

# Only the inverter on clk toggles, once each way per tick. Its output carries
# the 5 fF load, and its table gives 4 fJ a rise and 2 fJ a fall. The clock
# buffer's table reads 4 and 2 fJ at the 2 fF of the inverter's input, midway
# along its load index.
def test_estimate(design, cells):
    result = logic.estimate(design, cells, TICKS, VDD)
    window = TICKS / 1.28e6

    energy = TICKS * 5e-15 * VDD**2 + TICKS * (4e-15 + 2e-15)
    logic_ua = (energy / window / VDD + 4 * 1.8e-9 / VDD) * 1e6
    assert result["logic_vddd_ua"] == pytest.approx(logic_ua, rel=1e-9)

    clock = TICKS * 2e-15 * VDD**2 + TICKS * (4e-15 + 2e-15)
    clock_ua = (clock / window / VDD + 3.6e-9 / VDD) * 1e6
    assert result["clock_vddd_ua"] == pytest.approx(clock_ua, rel=1e-9)


# ------------------------------------------------------------------------------
# Yosys run
# ------------------------------------------------------------------------------

# The gate-level netlist has no parameters, so the testbench's override is
# dropped and the run checks the defaults DIV = 128, DEAD = 1 and TON = 3.
def test_synth(root, tmp_path):
    missing = [name for name in ("make", "yosys", "iverilog", "vvp") if shutil.which(name) is None]
    if missing:
        pytest.fail(f"{' and '.join(missing)} not on PATH")
    done = subprocess.run(["make", "-C", str(root), "synth", f"BUILD={tmp_path}"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    out = tmp_path / "synth"

    # Flip-flops
    instances = [line.split() for line in (out / "phase_gen.spice").read_text().splitlines()
                 if line.startswith("X")]
    flops = {words[-2]: words[-1] for words in instances if "__df" in words[-1]}
    assert len(flops) == 11
    assert flops["vg3"] == "sky130_fd_sc_hd__dfstp_1"
    assert {flops[name] for name in ("vg1", "vg2", "vg4")} == {"sky130_fd_sc_hd__dfrtp_1"}

    # Gate-level run of the RTL testbench
    bench = (root / "rtl" / "tb_phase_gen.v").read_text()
    bench, count = re.subn(r"phase_gen #\(.*?\) dut", "phase_gen dut", bench)
    assert count == 1
    (tmp_path / "tb.v").write_text(bench)
    models = Kit.find().root / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    build = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(tmp_path / "gate.vvp"),
             str(tmp_path / "tb.v"), str(out / "phase_gen.v"),
             str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v")]
    done = subprocess.run(build, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    done = subprocess.run(["vvp", "-n", str(tmp_path / "gate.vvp")], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and "FAIL" not in done.stdout, done.stdout
    assert done.stdout.splitlines()[-1] == "PASS phase_gen DIV=128 DEAD=1 TON=3"

    # Rises and falls of the outputs in the zero-delay run: one chop period from
    # reset, the same from tick 63, and the eight ticks of the bench's window
    design = logic.Design.read(out / "phase_gen.json")
    _, liberty = logic.kit_paths(Kit.find())
    cells = logic.liberty_cells(liberty, design.cells() | {logic.CLOCK})
    for ticks, skip, expected in ((128, 0, [(1, 1), (1, 0), (2, 2), (2, 2)]),
                                  (128, 62, [(1, 1), (1, 1), (2, 2), (2, 2)]),
                                  (8, 62, [(0, 1), (1, 0), (1, 1), (1, 1)])):
        nets = {net.name: (net.rises, net.falls)
                for net in logic.estimate(design, cells, ticks, VDD, skip=skip)["nets"]}
        assert [nets[name] for name in ("vg1", "vg2", "vg3", "vg4")] == expected, (ticks, skip)
