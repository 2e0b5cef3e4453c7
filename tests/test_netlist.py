# ------------------------------------------------------------------------------
# tests/test_netlist.py      Device finder on a small netlist
# ------------------------------------------------------------------------------

import pytest

from drosh.netlist import NetlistError, flatten, on_port, subcircuit


@pytest.fixture
def small(cases):
    return (cases / "netlist_small.spice").read_text()


def test_devices_and_continuation(small):
    ports, devices = subcircuit(small, "tiny")
    assert ports == ["A", "B", "G", "VSS"]
    assert [device.name for device in devices] == ["X0", "X1"]
    assert devices[0].nets == ["A__1", "G", "B", "VSS"]
    assert devices[0].params["as"] == "0.29" and devices[0].params["l"] == "0.5"
    assert devices[1].model == "sky130_fd_pr__nfet_g5v0d10v5"


@pytest.mark.parametrize("net, port, hit", [
    ("A", "A", True), ("A__label0xt1", "A", True), ("AB", "A", False), ("B__1", "A", False),
])
def test_on_port(net, port, hit):
    assert on_port(net, port) == hit


@pytest.mark.parametrize("change, message", [
    (("X1 B G A VSS sky130_fd_pr__nfet_g5v0d10v5", "X1"), "without nets"),
    (("w=2 l=0.5\nR0", "w=2 l=0.5 lx\nR0"), "not name=value"),
    ((".ends tiny", ""), "no .ends"),
    (("C0 A VSS 0.2f", "V0 A VSS 1"), "unexpected statement"),
    (("* Two", "+ Two"), "continuation"),
])
def test_garbled_netlist_fails(small, change, message):
    with pytest.raises(NetlistError, match=message):
        subcircuit(small.replace(*change), "tiny")


def test_missing_subcircuit_fails(small):
    with pytest.raises(NetlistError, match="no subcircuit sw_tg"):
        subcircuit(small, "sw_tg")


# ------------------------------------------------------------------------------
# Hierarchy
# ------------------------------------------------------------------------------

LOOP = """\
.subckt outer A B
X1 A B outer
.ends outer
"""


@pytest.mark.parametrize("text, message", [
    (LOOP, "instantiates itself"),
    (".ends outer\n", "outside a subcircuit"),
    (".subckt outer A B\nC1 A B 1f\n.ends outer\n.subckt outer A B\n.ends outer\n", "defined twice"),
    (".subckt outer A B\n.subckt inner C\n.ends inner\n.ends outer\n", "inside outer"),
])
def test_bad_hierarchy_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        flatten(text, "outer")


def test_ground_and_values_flatten(cases):
    text = ".subckt outer A B\nC1 A 0 2.5f\nR1 A gnd 1meg\nC2 A B 3p\n.ends outer\n"
    _, leaves = flatten(text, "outer")
    assert [(leaf.kind, leaf.nets, leaf.value) for leaf in leaves] == [
        ("c", ["A", "0"], pytest.approx(2.5e-15, rel=1e-6, abs=0)), ("r", ["A", "0"], pytest.approx(1e6)),
        ("c", ["A", "B"], pytest.approx(3e-12, rel=1e-6, abs=0))]
