# ------------------------------------------------------------------------------
# tests/test_netlist.py      Device finder on a small netlist
# ------------------------------------------------------------------------------

import pytest

from drosh.netlist import NetlistError, on_port, subcircuit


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
