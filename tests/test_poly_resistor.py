# ------------------------------------------------------------------------------
# tests/test_poly_resistor.py      Poly resistor: limits, netlist, value, extraction
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess

import klayout.db as kdb
import pytest

from drosh import bench, build
from drosh.kit import LAYERS, RULES, XPOLY, Kit
from drosh.netlist import subcircuit
from drosh.primitives import ParameterError, PolyResistor
from drosh.primitives.common import MAXIMUM

CELL = "res_xhigh_4x10"

# res_xhigh_po of the kit's combined library (continuous/models_resistors.spice),
# which bench.compose loads: 2 kOhm/sq over the effective squares of a strip,
# leff = l - 0.0592 um over weff = w - 0.056 um - 0.0672 (0.69 um - w), the
# last term for current crowding below 0.69 um, and one head of
# 188.2 Ohm um / (weff + 1.41 um) at each end, whose own tc1 and tc2 hold
# (tnom 25 C). The body's tc1 and tc2 belong to a .model of a resistor whose
# value depends on its voltage, which ngspice makes a B source, and ngspice
# drops them there (doc/primitives.md Section 6).
RSHEET = 2000.0
HEAD_TC = (-4.3e-4, -1.3e-5)


def _strip_ohm(length, w=0.35, temp=27.0):
    weff = w - 0.056 - 0.0672 * max(0.69 - w, 0)
    body = RSHEET * (length - 0.0592) / weff
    dt = temp - 25.0
    head = 188.2 / (weff + 1.41) * (1 + HEAD_TC[0] * dt + HEAD_TC[1] * dt * dt)
    return body + 2 * head


@pytest.fixture(scope="module")
def kit():
    return Kit.find("sky130A")


def _fails(run_case, values, message):
    """The build's one error line for a resistor cell; nothing is written."""
    cell = {"name": "res_a", "kind": "resistor", "segments": 4, "length": 10.0, **values}
    cell = {key: value for key, value in cell.items() if value is not None}
    status, error, out = run_case({"kit": "sky130A", "cell": [cell]})
    assert status == 1
    assert error.count("\n") == 1 and re.match(r"^drosh\.build: \S+: res_a: ", error), error
    assert message in error, error
    assert not out.exists()


# ------------------------------------------------------------------------------
# Just past each limit, and at it
# ------------------------------------------------------------------------------

def test_least_length_is_the_rules(kit):
    # Magic takes li.5 back into each end of the poly.res marker, and the body
    # left must be P+ poly.1a wide.
    assert RULES["xpoly_width"] == (0.35, "P+ poly.1a")
    assert RULES["li_over_con_dir"] == (0.08, "li.5")
    assert PolyResistor(kit, 1, 0.51).length == 0.51


@pytest.mark.parametrize("values, message", [
    ({"segments": 0},      "segment count = 0 is below the minimum of 1"),
    ({"segments": 65},     "segment count = 65 is above the maximum of 64"),
    ({"length": 0.505},    "resistor length = 0.505 um is below the minimum of 0.51 um"),
    ({"length": 200.005},  "resistor length = 200.005 um is above the maximum of 200.0 um"),
    ({"length": 10.0025},  "resistor length = 10.0025 um is off the 0.005 um grid"),
    ({"length": "10"},     "resistor length must be a number, got '10'"),
    ({"segments": 2.0},    "segment count must be a whole number, got 2.0"),
    ({"segments": "4"},    "segment count must be a whole number, got '4'"),
    ({"length": float("inf")}, "resistor length = inf is not a finite number"),
    ({"segments": None},   "missing parameter segments"),
    ({"length": None},     "missing parameter length"),
    ({"w": 0.35},          "unknown parameter 'w' for a resistor cell"),
    ({"nets": ["P"]},      "1 nets given for the resistor's two ends"),
    ({"nets": ["P", "B"]}, "nets ['P', 'B'] and body 'B' must all differ"),
    ({"nets": "P N"},      "nets must be a list of two net names"),
    ({"body": "V B"},      "body = 'V B' is not a net name"),
    ({"width": 0.285},     "ring width = 0.285 um is below the minimum of 0.29 um"),
])
def test_past_a_limit_writes_nothing(run_case, values, message):
    _fails(run_case, values, message)


@pytest.mark.parametrize("segments, length, message", [
    (4, True,  "resistor length must be a number, got True"),
    (True, 10.0, "segment count must be a whole number, got True"),
    (4, float("nan"), "resistor length = nan is not a finite number"),
])
def test_class_refuses(kit, segments, length, message):
    with pytest.raises(ParameterError, match=f"^{re.escape(message)}$"):
        PolyResistor(kit, segments, length)


@pytest.mark.parametrize("segments, length", [(1, 0.51), (64, 200.0), (2, 1.0), (3, 5.0)])
def test_at_a_bound_builds(run_case, segments, length):
    cell = {"name": "res_a", "kind": "resistor", "segments": segments, "length": length}
    status, error, out = run_case({"kit": "sky130A", "cell": [cell]})
    assert status == 0, error
    assert sorted(path.name for path in out.rglob("res_a.*")) == ["res_a.gds", "res_a.spice"]


def test_bounds_are_the_readmes(root):
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.strip("|").split("|")[1:]]
            for line in (root / "README.md").read_text().splitlines() if line.startswith("| ")}
    assert rows["resistor strip length"] == ["0.51 (P+ poly.1a and li.5)",
                                             f"{MAXIMUM['resistor length']:g}", "um"]
    assert rows["resistor strip count"] == ["1", f"{MAXIMUM['segment count']}", ""]


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("segments", [1, 2, 3, 4, 64])
def test_strips_in_series(kit, segments):
    device = PolyResistor(kit, segments, 10.0, nets=["P", "N"], body="B")
    text = device.spice("res_a")
    ports, instances = subcircuit(text, "res_a")
    assert ports == ["P", "N", "B"]
    assert len(instances) == segments
    assert not any(re.search(r"(?i)\bm\s*=", line) for line in text.splitlines())

    # One chain from P to N, each strip on the body
    node = "P"
    for k, device in enumerate(instances):
        assert device.name == f"XR{k}"
        assert device.model == XPOLY and device.params == {"l": "10"}
        assert device.nets[0] == node and device.nets[2] == "B"
        node = device.nets[1]
    assert node == "N"
    inner = [device.nets[1] for device in instances[:-1]]
    assert len(set(inner)) == segments - 1 and not {"P", "N", "B"} & set(inner)


def test_nets_named(kit):
    text = PolyResistor(kit, segments=2, length=5.0, nets=["RA", "RB"], body="VSS").spice("res_a")
    ports, instances = subcircuit(text, "res_a")
    assert ports == ["RA", "RB", "VSS"]
    assert [device.nets for device in instances] == [["RA", "1", "VSS"], ["1", "RB", "VSS"]]


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def _labels(path):
    layout = kdb.Layout()
    layout.read(str(path))
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in layout.top_cell().shapes(index).each(kdb.Shapes.STexts):
            found[shape.text.string] = (info.layer, info.datatype)
    return found


@pytest.mark.parametrize("segments", [1, 4])
def test_ports_and_ring(kit, tmp_path, segments):
    device = PolyResistor(kit, segments, 10.0)
    canvas = device.layout("res_a")
    canvas.write(tmp_path / "res_a.gds")
    assert _labels(tmp_path / "res_a.gds") == {"P": LAYERS["met2_label"], "N": LAYERS["met2_label"],
                                               "B": LAYERS["met1_label"]}
    assert set(device.ports) == {"P", "N", "B"}
    for net, (metal, box) in device.ports.items():
        assert (metal, net, box) in canvas.labels

    # The ring stands round the keepout, which holds every shape but the ring's own
    ring = device.ring
    assert (ring.inner.x1, ring.inner.y2) == (device.keepout.x1, device.keepout.y2)
    assert device.outline == ring.outer
    for key in ("poly", "polyres", "npc", "urpm"):
        box = canvas.extent([key])
        assert device.keepout.x1 <= box.x1 and box.x2 <= device.keepout.x2
        assert device.keepout.y1 <= box.y1 and box.y2 <= device.keepout.y2

    # One poly.res marker of the strip's length a strip, 0.35 um wide
    index = canvas.layout.find_layer(*LAYERS["polyres"])
    markers = [shape.dbbox() for shape in canvas.cell.shapes(index).each()]
    assert len(markers) == segments
    assert all((box.width(), box.height()) == pytest.approx((0.35, 10.0)) for box in markers)


def test_ring_keeps_its_spacings(kit):
    device = PolyResistor(kit, 1, 0.51)
    # poly.9 from the poly, and psdm.1 between the two implants
    assert device.clearance >= kit.rule("xpoly_diff_space")
    assert device.clearance - kit.rule("implant_over_diff") - kit.rule("psdm_over_xpoly") \
        >= kit.rule("psdm_space") - 1e-9
    assert device._urpm().width >= kit.rule("urpm_width") - 1e-9


# ------------------------------------------------------------------------------
# Resistance from ngspice against the hand figure
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def schematic(root, tmp_path_factory):
    out = tmp_path_factory.mktemp("res")
    build.build(root / "drosh" / "cells.toml", out, only=[CELL])
    return (out / "spice" / f"{CELL}.spice").read_text()


def _ohm(cases, cell, folder, **conditions):
    deck = bench.compose((cases / "res_op.sp").read_text(), [cell], **conditions)
    return bench.figures(bench.ngspice(deck, folder))["r_kohm"][0] * 1e3


def test_resistance_at_tt(cases, tmp_path, schematic):
    # 4 x 10 um: 36.66 effective squares and two heads of 112 Ohm a strip
    hand = 4 * _strip_ohm(10.0)
    assert hand == pytest.approx(294.18e3, rel=1e-4)
    assert _ohm(cases, schematic, tmp_path) == pytest.approx(hand, rel=0.02)


def test_drawn_squares_understate(cases, tmp_path, schematic):
    """2 kOhm/sq over the drawn squares, 4 x 10/0.35, is more than 15 % low at tt."""
    drawn = 4 * RSHEET * 10.0 / 0.35
    assert _ohm(cases, schematic, tmp_path) > 1.15 * drawn


@pytest.mark.parametrize("temp", [-40, 125])
def test_resistance_over_temperature(cases, tmp_path, schematic, temp):
    # Only the heads move with temperature in ngspice, so the cell stays within
    # 0.1 % of its value at 27 C; the body's own tc1 of -2.47e-3/K would give
    # -22 % at 125 C.
    hand = 4 * _strip_ohm(10.0, temp=temp)
    found = _ohm(cases, schematic, tmp_path, temp=temp)
    assert found == pytest.approx(hand, rel=0.02)
    assert found == pytest.approx(4 * _strip_ohm(10.0), rel=1e-3)


# ------------------------------------------------------------------------------
# Strip for strip against Magic's extraction
# ------------------------------------------------------------------------------

# signoff's LVS merges resistors in series, as the kit's Netgen setup does, so
# it compares the 4 strips as one of l = 40 um and leaves the body out. Netgen
# is run here once more with the merge turned off, device for device.
SETUP = """\
source {kit}/libs.tech/netgen/sky130A_setup.tcl
foreach circuit {{-circuit1 -circuit2}} {{
    property "$circuit {model}" series disable
}}
"""


@pytest.fixture(scope="module")
def extracted(root):
    build.build(root / "drosh" / "cells.toml", root / "build", only=[CELL])
    if shutil.which("signoff") is None:
        pytest.fail(f"signoff is not on PATH, so {CELL} cannot be extracted")
    run = subprocess.run(["signoff", "extract", "signoff/chopper.toml", CELL], cwd=root,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    text = (root / "build" / "extracted" / f"{CELL}.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.startswith("C")) + "\n"


def _netgen(tmp_path, layout, schematic):
    kit = Kit.find("sky130A")
    (tmp_path / "setup.tcl").write_text(SETUP.format(kit=kit.root, model=XPOLY))
    (tmp_path / "layout.spice").write_text(layout)
    (tmp_path / "schematic.spice").write_text(schematic)
    subprocess.run(["netgen", "-batch", "lvs", f"layout.spice {CELL}", f"schematic.spice {CELL}",
                    "setup.tcl", "lvs.out"], cwd=tmp_path, capture_output=True, text=True,
                   timeout=120)
    return (tmp_path / "lvs.out").read_text()


def test_extraction_is_the_template(extracted):
    ports, devices = subcircuit(extracted, CELL)
    assert ports == ["P", "N", "B"]
    assert [(device.model, device.params, device.nets[2]) for device in devices] == \
        [(XPOLY, {"l": "10"}, "B")] * 4


def test_device_for_device(tmp_path, extracted, schematic):
    report = _netgen(tmp_path, extracted, schematic)
    assert re.search(r"Number of devices: 4 +\|Number of devices: 4", report)
    assert "Final result: Circuits match uniquely." in report
    assert "Property errors" not in report


@pytest.mark.parametrize("change, finding", [
    (("XR1 1 2 B", "XR1 1 2 N"), "Netlists do not match"),
    (("XR1 1 2 B " + XPOLY + " L=10", "XR1 1 2 B " + XPOLY + " L=11"), "Property errors"),
])
def test_device_for_device_catches(tmp_path, extracted, schematic, change, finding):
    assert change[0] in schematic
    report = _netgen(tmp_path, extracted, schematic.replace(*change))
    assert finding in report
