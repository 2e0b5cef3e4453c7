# ------------------------------------------------------------------------------
# tests/test_ct.py      eq. (2) terms from the device finder
# ------------------------------------------------------------------------------

import pytest

from drosh import build
from drosh.analysis import ct
from drosh.bench import SimulationError, compose, figures, ngspice
from drosh.analysis.equations import Term, c_total
from drosh.netlist import NetlistError

SMALL_BIAS = {"IN": 1.5, "M": 1.5, "REF": 1.5, "G1": 3.3, "G3": 0, "PW": 0, "VSS": 0}
SWITCH     = {"A": 1.5, "B": 1.5, "GN": 3.3, "GP": 0, "PW": 1.5, "NW": 1.5, "VSS": 0}


@pytest.fixture(scope="module")
def small(cases):
    return (cases / "ct_small.spice").read_text()


@pytest.fixture(scope="module")
def small_terms(small):
    return {term.name: term for term in ct.terms(small, "pair", ["M", "IN"], SMALL_BIAS)}


@pytest.fixture(scope="module")
def switch(root):
    build.build(root / "drosh" / "cells.toml", root / "build", only=["sw_tg"])
    return (root / "build" / "spice" / "sw_tg.spice").read_text()


# ------------------------------------------------------------------------------
# Devices on a net
# ------------------------------------------------------------------------------

def test_finds_devices_through_hierarchy_and_wiring(small_terms):
    devices = {name.split(":")[0] for name in small_terms}
    assert devices == {"x1.xm0", "x3.xm0", "c0", "c1"}


def test_wiring_reaches_pieces_joined_by_resistors(small_terms):
    assert small_terms["c0"].net == "PW" and small_terms["c0"].farads == pytest.approx(0.4e-15, rel=1e-6, abs=0)
    assert small_terms["c1"].net == "VSS"


def test_closed_switch_counts_both_sides(small_terms):
    assert {"x1.xm0:d-g", "x1.xm0:s-g", "x1.xm0:d-b", "x1.xm0:s-b"} <= set(small_terms)
    assert "x1.xm0:d-s" not in small_terms
    assert small_terms["x1.xm0:d-b"].kind == "junction"
    assert small_terms["x1.xm0:d-b"].net == "PW"


def test_open_switch_counts_its_near_side(small_terms):
    assert small_terms["x3.xm0:d-g"].net == "G3"
    assert "x3.xm0:s-b" not in small_terms
    assert 0.05e-15 < small_terms["x3.xm0:d-b"].farads < 2e-15


@pytest.mark.parametrize("nets, bias, message", [
    (["Q"], SMALL_BIAS, "no net Q"),
    (["M"], SMALL_BIAS, "only one side"),
    (["M", "IN"], {**SMALL_BIAS, "RC": 0}, "no port RC"),
    (["M", "IN"], {key: value for key, value in SMALL_BIAS.items() if key != "G3"},
     "no bias for G3"),
])
def test_bad_requests_fail(small, nets, bias, message):
    with pytest.raises(NetlistError, match=message):
        ct.terms(small, "pair", nets, bias)


@pytest.mark.parametrize("change, message", [
    (("C0 M__2 PW 0.4f", "C0 M__2 PW"), "two nets and a value"),
    (("C0 M__2 PW 0.4f", "C0 M__2 PW four"), "not a number"),
    (("X3 M G3 REF PW half", "X3 M G3 REF half"), "gives 3 nets"),
    ((".ends pair", ""), "no .ends"),
    (("C3 REF VSS 2f", "V3 REF VSS 2"), "unexpected statement"),
])
def test_garbled_netlist_fails(small, change, message):
    with pytest.raises(NetlistError, match=message):
        ct.terms(small.replace(*change), "pair", ["M", "IN"], SMALL_BIAS)


@pytest.mark.parametrize("farads, expected", [(-0.9e-18, 0.0), (0.0, 0.0), (2e-15, 2e-15)])
def test_noise_reads_as_zero(farads, expected):
    assert ct.settled("x1:d-s", farads) == expected


def test_negative_past_noise_fails():
    with pytest.raises(NetlistError, match="only one side"):
        ct.settled("x1:d-s", -1.1e-18)


def test_unreadable_device_on_the_net_fails(cases):
    text = (cases / "ct_mim.spice").read_text()
    with pytest.raises(NetlistError, match="cannot be read"):
        ct.terms(text, "mim", ["M"], {"M": 1.5, "REF": 1.5, "G": 0, "PW": 0, "VSS": 0})


def test_command_line(cases, capsys):
    code = ct.main([str(cases / "ct_small.spice"), "--top", "pair", "--net", "M", "--net", "IN",
                    *[f"--bias={port}={level}" for port, level in SMALL_BIAS.items()],
                    "--gain", "PW=0.99"])
    out = capsys.readouterr().out
    assert code == 0 and "ct_less_ca_ff = " in out and "ct_ff = " in out


def test_command_line_fails_on_missing_file(tmp_path, capsys):
    assert ct.main([str(tmp_path / "none.spice"), "--top", "pair", "--net", "M"]) == 1
    assert "not found" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Second reading: capacitance of an ac run at the node
# ------------------------------------------------------------------------------

AC = """\
* ac.sp      Capacitance at A and B of sw_tg
VAC  node 0  dc 1.5 ac 1
VGN  gn   0  3.3
VGP  gp   0  0
VPB  pwb  0  {offset}
EPW  pw   pwb node 0 {gain}
VNB  nwb  0  {offset}
ENW  nw   nwb node 0 {gain}
VSS  vss  0  0
XDUT node node gn gp pw nw vss sw_tg
.control
set num_threads=1
ac lin 1 10k 10k
let cap = -imag(i(VAC)) / (2 * pi * 10k)
let capf = cap * 1e15
echo "cap_ff = $&capf"
.endc
.end
"""


def _ac(switch, gain):
    deck = compose(AC.format(gain=gain, offset=1.5 * (1 - gain)), [switch], "tt", 3.3, 27)
    return figures(ngspice(deck))["cap_ff"][0] * 1e-15


@pytest.fixture(scope="module")
def switch_terms(switch):
    return ct.terms(switch, "sw_tg", ["A", "B"], SWITCH)


def test_fixed_wells_match_ac(switch, switch_terms):
    ac = _ac(switch, 0.0)
    total = c_total(switch_terms, 0.0)
    print(f"fixed wells: eq. (2) {total.less_ca * 1e15:.4f} fF, ac {ac * 1e15:.4f} fF")
    assert total.less_ca == pytest.approx(ac, rel=0.02, abs=0)

    doubled = [Term(term.name, term.farads * (2 if term.kind == "junction" else 1), term.net,
                    term.kind) for term in switch_terms]
    assert abs(c_total(doubled, 0.0).less_ca / ac - 1) > 0.1


def test_bootstrapped_wells_match_ac(switch, switch_terms):
    ac = _ac(switch, 0.99)
    total = c_total(switch_terms, 0.0, {"PW": 0.99, "NW": 0.99})
    print(f"A = 0.99: eq. (2) {total.less_ca * 1e15:.4f} fF, ac {ac * 1e15:.4f} fF")
    assert total.less_ca == pytest.approx(ac, rel=0.02, abs=0)
    assert abs(c_total(switch_terms, 0.0).less_ca / ac - 1) > 0.1


def test_simulation_failure_is_reported(small):
    with pytest.raises(SimulationError):
        ct.terms(small, "pair", ["M", "IN"], {**SMALL_BIAS, "G1": "nan"})
