# ------------------------------------------------------------------------------
# tests/test_junctions.py      Junction views of the schematic against extraction
# ------------------------------------------------------------------------------

import math
import re
import shutil
import subprocess

import pytest

from drosh import build
from drosh.analysis import ct, junctions
from drosh.bench import compose, figures, ngspice
from drosh.analysis.equations import c_total
from drosh.netlist import NetlistError

TOLERANCE = 0.15
GEOMETRY = re.compile(r"\b(ad|as|pd|ps)=([0-9.eE+-]+)")


@pytest.fixture(scope="module")
def views(root):
    """Schematic and extracted netlists of sw_tg, built in the project's build/."""
    build.build(root / "drosh" / "cells.toml", root / "build", only=["sw_tg"])
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so sw_tg cannot be extracted")
    run = subprocess.run(["signoff", "extract", "signoff/chopper.toml", "sw_tg"], cwd=root,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    schematic = (root / "build" / "spice" / "sw_tg.spice").read_text()
    extracted = (root / "build" / "extracted" / "sw_tg.spice").read_text()
    return schematic, extracted


@pytest.fixture(scope="module")
def measured(views):
    return [junctions.measure(text) for text in views]


def _scaled(text, factor):
    return GEOMETRY.sub(lambda match: f"{match.group(1)}={float(match.group(2)) * factor:.6g}", text)


# ------------------------------------------------------------------------------
# Schematic against the extracted cell, tt, 125 C, wells at VSS and VDDA
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key", ["cap_A", "cap_B", "leak_A", "leak_B", "supply_A"])
def test_schematic_matches_extraction(measured, key):
    schematic, extracted = measured
    assert schematic[key] == pytest.approx(extracted[key], rel=TOLERANCE, abs=0)


def test_extracted_values_are_junctions(measured):
    _, extracted = measured
    assert 1.0 < extracted["cap_A"] < 10.0
    assert 5.0 < extracted["leak_A"] < 100.0
    assert 1.0 < extracted["cap_B"] < 10.0


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_factor_of_two_is_caught(views, measured, factor):
    _, extracted = measured
    wrong = junctions.measure(_scaled(views[0], factor))
    for key in ("cap_A", "leak_A"):
        assert wrong[key] != pytest.approx(extracted[key], rel=TOLERANCE, abs=0)


def test_no_geometry_is_caught(views, measured):
    _, extracted = measured
    bare = GEOMETRY.sub("", views[0])
    assert junctions.measure(bare)["cap_A"] < 0.5 * extracted["cap_A"]


# ------------------------------------------------------------------------------
# Second readings: ac capacitance and the supply current
# ------------------------------------------------------------------------------

AC = """\
* junction capacitance at A from an ac run
VDDA vdda 0 {vdd}
VA   a    0 dc 1.5 ac 1
VB   b    0 1.5
VGN  gn   0 0
VGP  gp   vdda 0
VPW  pw   0 0
VNW  nw   vdda 0
VSS  vss  0 0
XDUT a b gn gp pw nw vss sw_tg
.option gmin=1e-15
.control
set num_threads=1
ac lin 1 1e4 1e4
let cval = -imag(va#branch) / (2 * pi * 1e4) * 1e15
echo "cap_a = $&cval"
.endc
.end
"""


def test_capacitance_against_ac(views, measured, tmp_path):
    # Zero geometry keeps the gate-edge sidewall, which BSIM4 sizes from W, so
    # the junction part is the change between the two in both readings.
    zero = _scaled(views[0], 0.0)
    readings = [figures(ngspice(compose(AC, [text], temp=125), tmp_path))["cap_a"][0]
                for text in (views[0], zero)]
    probes = measured[0]["cap_A"] - junctions.measure(zero)["cap_A"]
    assert readings[0] - readings[1] == pytest.approx(probes, rel=0.02, abs=0)
    assert probes > 0.5 * measured[0]["cap_A"]


def test_leakage_against_supply_current(views):
    nfet_only = "\n".join(line for line in views[0].splitlines() if not line.startswith("XMP"))
    values = junctions.measure(nfet_only)
    assert values["supply_A"] == pytest.approx(values["leak_A"], rel=0.02, abs=0)
    assert values["supply_A"] > 0


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_wrong_ports_fail(views):
    with pytest.raises(NetlistError, match="ports"):
        junctions.measure(views[0].replace("A B GN GP PW NW VSS", "B A GN GP PW NW VSS"))


def test_no_device_on_a_port_fails(views):
    moved = "\n".join(re.sub(r"^(XM[NP]\d) B (G[NP]) A ", r"\1 B \2 B ", line)
                      for line in views[0].splitlines())
    with pytest.raises(NetlistError, match="on A"):
        junctions.measure(moved)


def test_command_missing_file_fails(tmp_path, capsys):
    assert junctions.main([str(tmp_path / "absent.spice")]) == 1
    assert "not found" in capsys.readouterr().err


def test_values_are_finite(measured):
    for values in measured:
        assert all(math.isfinite(value) for value in values.values())


# ------------------------------------------------------------------------------
# eq. (2) terms on the extracted cell, found by net
# ------------------------------------------------------------------------------

CT_BIAS = {"A": 1.5, "B": 1.5, "GN": 3.3, "GP": 0, "PW": 0, "NW": 3.3, "VSS": 0}

CT_AC = """\
* capacitance at A and B of the closed switch from an ac run
VAC  node 0 dc 1.5 ac 1
VGN  gn   0 3.3
VGP  gp   0 0
VPW  pw   0 0
VNW  nw   0 3.3
VSS  vss  0 0
XDUT node node gn gp pw nw vss sw_tg
.control
set num_threads=1
ac lin 1 1e4 1e4
let cval = -imag(vac#branch) / (2 * pi * 1e4) * 1e15
echo "cap_node = $&cval"
.endc
.end
"""


def test_ct_terms_on_extracted_cell(views, tmp_path):
    schematic, extracted = (ct.terms(text, "sw_tg", ["A", "B"], CT_BIAS) for text in views)
    wiring = sum(term.farads for term in extracted if term.kind == "wiring")
    assert wiring > 0 and not any(term.kind == "wiring" for term in schematic)

    # Junctions agree with the schematic view, and the whole sum with ac
    junction = [sum(term.farads for term in found if term.kind == "junction")
                for found in (schematic, extracted)]
    assert junction[1] == pytest.approx(junction[0], rel=TOLERANCE, abs=0)
    ac = figures(ngspice(compose(CT_AC, [views[1]]), tmp_path))["cap_node"][0] * 1e-15
    total = c_total(extracted, 0.0)
    print(f"extracted sw_tg: eq. (2) {total.less_ca * 1e15:.4f} fF with "
          f"{wiring * 1e15:.4f} fF of wiring, ac {ac * 1e15:.4f} fF")
    assert total.less_ca == pytest.approx(ac, rel=0.02, abs=0)
    assert abs((total.less_ca - wiring) / ac - 1) > 0.02
