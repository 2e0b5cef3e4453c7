# ------------------------------------------------------------------------------
# tests/test_switch_pair.py      Interleaved pair row and the switch pair
# ------------------------------------------------------------------------------

import tomllib

import pytest

from drosh import Kit
from drosh.build import BuildError, build, make
from drosh.primitives import PairRow, ParameterError, SwitchPair
from drosh.primitives.pair_row import pattern

NETS = {"a": "IN", "s": "M", "b": "RC", "ga": "G1", "gb": "G2", "body": "PW"}


@pytest.fixture(scope="module")
def kit():
    return Kit.find("sky130A")


def _row(kit, fingers, kind="pfet", l=0.6):
    return PairRow(kit, kind, w=1.0, l=l, nets=NETS, fingers=fingers)


# ------------------------------------------------------------------------------
# Pattern and columns
# ------------------------------------------------------------------------------

def test_pattern():
    assert "".join(pattern(1)) == "AB"
    assert "".join(pattern(5)) == "ABBAABBAAB"


@pytest.mark.parametrize("fingers", [1, 2, 3, 5, 8])
def test_neighbours_meet_on_the_shared_net(kit, fingers):
    row = _row(kit, fingers)
    for k, device in enumerate(row.devices):
        left, right = row.column_nets[k], row.column_nets[k + 1]
        if device == "dummy":
            assert left == right
        else:
            own = NETS["a"] if device == "A" else NETS["b"]
            assert sorted([left, right]) == sorted([own, NETS["s"]])


@pytest.mark.parametrize("fingers", [1, 4, 5])
def test_fingers_and_dummies(kit, fingers):
    row = _row(kit, fingers)
    active = [f for f in row.fingers() if f["device"] != "dummy"]
    dummies = [f for f in row.fingers() if f["device"] == "dummy"]
    assert sum(f["g"] == "G1" for f in active) == fingers
    assert sum(f["g"] == "G2" for f in active) == fingers
    assert len(dummies) == 2
    assert all(f["d"] == f["s"] and f["g"] == "PW" for f in dummies)
    assert row.devices[0] == row.devices[-1] == "dummy"


@pytest.mark.parametrize("fingers", [1, 5])
def test_junction_areas_add_up(kit, fingers):
    row = _row(kit, fingers)
    total = sum(f["ad"] + f["as"] for f in row.fingers())
    assert total == pytest.approx(len(row.columns) * row.column * row.w)


@pytest.mark.parametrize("fingers, offset", [(1, -1.0), (2, 0.0), (3, -1 / 3), (4, 0.0), (5, -0.2)])
def test_centroid_offset(kit, fingers, offset):
    row = _row(kit, fingers)
    centres = {"A": [], "B": []}
    for gate, device in zip(row.gates, row.devices):
        if device != "dummy":
            centres[device].append(gate.centre[0])
    pitch = row.l + row.column
    found = (sum(centres["A"]) - sum(centres["B"])) / fingers / pitch
    assert found == pytest.approx(offset)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, message", [
    ({"w": 0.415, "l": 0.5, "fingers": 1}, "finger width"),
    ({"w": 1.0, "l": 0.495, "fingers": 1}, "gate length"),
    ({"w": 1.0, "l": 0.5, "fingers": 0}, "finger count"),
    ({"w": 1.0, "l": 0.5, "fingers": 1.5}, "whole number"),
    ({"w": "1", "l": 0.5, "fingers": 1}, "number"),
])
def test_row_past_minimum(kit, values, message):
    with pytest.raises(ParameterError, match=message):
        PairRow(kit, "nfet", nets=NETS, **values)


def test_row_needs_every_net(kit):
    nets = dict(NETS)
    del nets["body"]
    with pytest.raises(ParameterError, match="body"):
        PairRow(kit, "nfet", w=1.0, l=0.5, nets=nets)


def test_pair_needs_equal_widths(kit):
    with pytest.raises(ParameterError, match="same finger width"):
        SwitchPair(kit, {"w": 1.0, "l": 0.5}, {"w": 1.5, "l": 0.5})


@pytest.mark.parametrize("side, values, message", [
    ("nfet", {"w": 1.0, "l": 0.495, "fingers": 1}, "nfet gate length"),
    ("pfet", {"w": 1.0, "l": 0.6, "fingers": 0}, "pfet finger count"),
    ("nfet", {"w": 1.0, "l": 0.5, "width": 1}, "unknown parameter nfet.width"),
])
def test_build_past_minimum_writes_nothing(root, tmp_path, side, values, message):
    cell = {"name": "pair_bad", "kind": "switch_pair",
            "nfet": {"w": 1.0, "l": 0.5, "fingers": 1},
            "pfet": {"w": 1.0, "l": 0.6, "fingers": 5}}
    cell[side] = values
    lines = ['kit = "sky130A"', "[[cell]]", 'name = "pair_bad"', 'kind = "switch_pair"']
    for key in ("nfet", "pfet"):
        table = ", ".join(f"{k} = {v!r}" if not isinstance(v, str) else f'{k} = "{v}"'
                          for k, v in cell[key].items())
        lines.append(f"{key} = {{{table}}}")
    params = tmp_path / "pair.toml"
    params.write_text("\n".join(lines) + "\n")
    with pytest.raises(BuildError, match=message):
        build(params, tmp_path / "out")
    assert not (tmp_path / "out").exists()


# ------------------------------------------------------------------------------
# Views of the library cell
# ------------------------------------------------------------------------------

def test_library_pair_views(root, kit):
    entry = next(cell for cell in tomllib.loads((root / "drosh" / "cells.toml").read_text())["cell"]
                 if cell["name"] == "sw_pair")
    values = {key: entry[key] for key in ("nfet", "pfet")}
    pair = make(kit, "switch_pair", "sw_pair", values)
    text = pair.spice("sw_pair")
    assert ".subckt sw_pair IN M RC G1N G1P G2N G2P PW NW VSS" in text
    assert " m=" not in text.lower()
    for side in ("nfet", "pfet"):
        lines = [line for line in text.splitlines() if f"{side}_g5v0d10v5" in line]
        assert len(lines) == 2 * entry[side]["fingers"] + 2
    canvas = pair.layout("sw_pair")
    labels = {shape.text.string for layer in canvas.layout.layer_indexes()
              for shape in canvas.cell.shapes(layer).each() if shape.is_text()}
    assert labels == {"IN", "M", "RC", "G1N", "G1P", "G2N", "G2P", "PW", "NW", "VSS"}
