# ------------------------------------------------------------------------------
# tests/test_primitives.py      Parameter limits of the primitives
# ------------------------------------------------------------------------------

import pytest

from drosh import DnwIsland, GuardRing, Kit, KitError, ParameterError, SwitchCell, Transistor
from drosh import build
from drosh.draw import Box


@pytest.fixture(scope="module")
def kit():
    return Kit.find("sky130A")


def test_nokit_fails():
    with pytest.raises(KitError, match="nokit"):
        Kit.find("nokit")


def test_kit_missing_under_root(tmp_path):
    with pytest.raises(KitError, match="not found"):
        Kit.find("sky130A", pdk_root=tmp_path)


# ------------------------------------------------------------------------------
# Just past each minimum, and at it
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("values, message", [
    ({"w": 0.415, "l": 0.5, "fingers": 1}, "finger width"),
    ({"w": 0.42, "l": 0.495, "fingers": 1}, "gate length"),
    ({"w": 0.42, "l": 0.5, "fingers": 0}, "finger count"),
])
def test_transistor_below_minimum(kit, kind, values, message):
    with pytest.raises(ParameterError, match=message):
        Transistor(kit, kind, **values)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_transistor_at_minimum(kit, kind):
    device = Transistor(kit, kind, w=0.42, l=0.5, fingers=1)
    assert device.diff.height == pytest.approx(0.42)


@pytest.mark.parametrize("values, message", [
    ({"w": "2", "l": 0.5, "fingers": 1}, "number"),
    ({"w": 2.0, "l": 0.5, "fingers": 1.5}, "whole number"),
    ({"w": 2.0, "l": 0.5, "fingers": True}, "whole number"),
    ({"w": 2.0, "l": 0.5001, "fingers": 1}, "grid"),
])
def test_transistor_garbled_values(kit, values, message):
    with pytest.raises(ParameterError, match=message):
        Transistor(kit, "nfet", **values)


def test_transistor_unknown_kind(kit):
    with pytest.raises(ParameterError, match="kind"):
        Transistor(kit, "nfet_01v8", w=1.0, l=0.5)


def test_ring_width(kit):
    inner = Box(0, 0, 2, 2)
    with pytest.raises(ParameterError, match="ring width"):
        GuardRing(kit, "ptap", inner, width=0.285)
    assert GuardRing(kit, "ntap", inner, width=0.29).outer.width == pytest.approx(2.58)


def test_ring_width_off_contact_grid(kit):
    with pytest.raises(ParameterError, match="multiple of 0.01"):
        GuardRing(kit, "ptap", Box(0, 0, 2, 2), width=0.295)


def test_ring_kind(kit):
    with pytest.raises(ParameterError, match="ptap or ntap"):
        GuardRing(kit, "ptup", Box(0, 0, 1, 1))


def test_island_ring_width(kit):
    with pytest.raises(ParameterError, match="ring width"):
        DnwIsland(kit, Box(0, 0, 2, 2), width=0.285)


def test_island_needs_content(kit):
    with pytest.raises(ParameterError, match="inner box"):
        DnwIsland(kit)


def test_island_deep_nwell_margins(kit):
    island = DnwIsland(kit, Box(0, 0, 2, 2))
    ptap = island.pw_ring.outer
    assert island.dnwell.x2 - island.nwell_inner.x2 >= 1.03 - 1e-9
    assert island.nwell_outer.x2 - island.dnwell.x2 >= 0.4 - 1e-9
    assert island.nw_ring.inner.x2 - ptap.x2 >= 0.76 - 1e-9


@pytest.mark.parametrize("side", ["nfet", "pfet"])
def test_switch_finger_width_for_buses(kit, side):
    sizes = {"nfet": {"w": 1.0, "l": 0.5, "fingers": 2}, "pfet": {"w": 1.0, "l": 0.5, "fingers": 2}}
    SwitchCell(kit, **sizes)
    sizes[side] = {"w": 0.995, "l": 0.5, "fingers": 2}
    with pytest.raises(ParameterError):
        SwitchCell(kit, **sizes)


def test_switch_missing_parameter(kit):
    with pytest.raises(ParameterError, match="switch transistor"):
        SwitchCell(kit, nfet={"l": 0.5}, pfet={"w": 2.0, "l": 0.5})


# ------------------------------------------------------------------------------
# Upper bounds, and values that are not finite
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key, at, past, message", [
    ("w",       23.98, 23.985, "finger width"),
    ("l",       20.0,  20.005,  "gate length"),
    ("fingers", 64,    65,      "finger count"),
])
def test_transistor_upper_bound(kit, key, at, past, message):
    values = {"w": 2.0, "l": 0.5, "fingers": 2}
    Transistor(kit, "nfet", **{**values, key: at})
    with pytest.raises(ParameterError, match=f"{message} = .* above the maximum"):
        Transistor(kit, "nfet", **{**values, key: past})


def _rows(w):
    return {"w": w, "l": 0.5, "fingers": 64}


@pytest.mark.parametrize("kind, values", [
    ("transistor",  lambda w: {"device": "nfet", **_rows(w)}),
    ("transistor",  lambda w: {"device": "pfet", **_rows(w)}),
    ("dnw_island",  lambda w: {"width": 5.0, "nfet": _rows(w)}),
    ("switch",      lambda w: {"nfet": _rows(w), "pfet": _rows(w)}),
    ("switch_pair", lambda w: {"nfet": _rows(w), "pfet": _rows(w)}),
])
def test_finger_width_bound_of_every_kind(kit, kind, values):
    build.make(kit, kind, "cell_a", values(23.98))
    with pytest.raises(build.BuildError, match="cell_a: (nfet )?finger width = 23.985 um "
                                               "is above the maximum of 23.98 um"):
        build.make(kit, kind, "cell_a", values(23.985))


def test_ring_width_upper_bound(kit):
    GuardRing(kit, "ptap", Box(0, 0, 2, 2), width=5.0)
    with pytest.raises(ParameterError, match="ring width = .* above the maximum"):
        GuardRing(kit, "ptap", Box(0, 0, 2, 2), width=5.01)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
@pytest.mark.parametrize("key", ["w", "l"])
def test_transistor_not_finite(kit, key, value):
    values = {"w": 2.0, "l": 0.5, "fingers": 2, key: value}
    with pytest.raises(ParameterError, match="not a finite number"):
        Transistor(kit, "pfet", **values)


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_ring_width_not_finite(kit, value):
    with pytest.raises(ParameterError, match="ring width = .* not a finite number"):
        DnwIsland(kit, Box(0, 0, 2, 2), width=value)
