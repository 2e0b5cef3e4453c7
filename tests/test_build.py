# ------------------------------------------------------------------------------
# tests/test_build.py      Parameter files, written views and their layers
# ------------------------------------------------------------------------------

import tomllib

import klayout.db as kdb
import pytest

from drosh import build
from drosh.kit import LAYERS, Kit


def _write_case(path, data):
    lines = [f'kit = "{data["kit"]}"']
    for cell in data["cell"]:
        lines.append("[[cell]]")
        for key, value in cell.items():
            if isinstance(value, str):
                lines.append(f'{key} = "{value}"')
            elif isinstance(value, dict):
                inner = ", ".join(f"{k} = {v}" for k, v in value.items())
                lines.append(f"{key} = {{{inner}}}")
            else:
                lines.append(f"{key} = {value}")
    path.write_text("\n".join(lines) + "\n")


def test_minimum_case_builds(cases, tmp_path):
    written = build.build(cases / "minimum.toml", tmp_path)
    names = sorted(path.name for path in written)
    assert "switch_min.gds" in names and "switch_min.spice" in names
    assert len(written) == 10


@pytest.mark.parametrize("case, message", [
    ("nokit.toml", "nokit"),
    ("garbled.toml", "cannot be read"),
    ("missing_width.toml", "missing parameter w"),
    ("no_cells.toml", "at least one"),
    ("string_width.toml", "number"),
    ("absent.toml", "not found"),
])
def test_bad_parameter_file_fails_and_writes_nothing(cases, tmp_path, case, message, capsys):
    out = tmp_path / "out"
    assert build.main([str(cases / case), "--out", str(out)]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("index, key, value", [
    (0, "w", 0.415),
    (1, "l", 0.495),
    (0, "fingers", 0),
    (2, "width", 0.285),
    (3, "width", 0.285),
    (4, "nfet", {"w": 0.995, "l": 0.5, "fingers": 2}),
    (1, "fingers", 2),
])
def test_one_step_past_minimum_writes_nothing(cases, tmp_path, index, key, value):
    data = tomllib.loads((cases / "minimum.toml").read_text())
    data["cell"][index][key] = value
    params = tmp_path / "past.toml"
    _write_case(params, data)
    out = tmp_path / "out"
    assert build.main([str(params), "--out", str(out)]) == 1
    assert not out.exists()


def test_switch_views(root, tmp_path):
    build.build(root / "drosh" / "cells.toml", tmp_path, only=["sw_tg"])
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "sw_tg.gds"))
    top = layout.top_cell()
    assert top.name == "sw_tg"
    present = {(info.layer, info.datatype) for info in
               (layout.get_info(index) for index in layout.layer_indexes())
               if not top.shapes(layout.layer(info)).is_empty()}
    for key in ("dnwell", "nwell", "diff", "tap", "poly", "hvi", "hvntm", "met2"):
        assert LAYERS[key] in present

    labels = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(kdb.Shapes.STexts):
            labels.add(shape.text.string)
    assert labels == {"A", "B", "GN", "GP", "PW", "NW", "VSS"}

    spice = (tmp_path / "spice" / "sw_tg.spice").read_text()
    assert ".subckt sw_tg A B GN GP PW NW VSS" in spice
    switch = next(cell for cell in tomllib.loads((root / "drosh" / "cells.toml").read_text())["cell"]
                  if cell["name"] == "sw_tg")
    assert spice.count("nfet_g5v0d10v5") == switch["nfet"]["fingers"]
    assert spice.count("pfet_g5v0d10v5") == switch["pfet"]["fingers"]


@pytest.mark.parametrize("params", ["drosh/cells.toml", "tests/cases/draw_survivors.toml"])
def test_layout_on_grid(root, tmp_path, params):
    build.build(root / params, tmp_path)
    for path in (tmp_path / "gds").glob("*.gds"):
        layout = kdb.Layout()
        layout.read(str(path))
        for index in layout.layer_indexes():
            for shape in layout.top_cell().shapes(index).each():
                box = shape.bbox()
                for value in (box.left, box.bottom, box.right, box.top):
                    assert value % 5 == 0, f"{path.name}: {box} off the 5 nm grid"


@pytest.mark.parametrize("side, good", [(1000.0, True), (1000.005, False), (0.0, False),
                                        (float("nan"), False)])
def test_ring_inner_side_bounds(side, good):
    kit = Kit.find("sky130A")
    values = {"tap": "ptap", "inner": [1.0, side]}
    if good:
        assert build.make(kit, "guard_ring", "ring_a", values).inner.height == side
    else:
        with pytest.raises(build.BuildError, match="ring_a: inner side"):
            build.make(kit, "guard_ring", "ring_a", values)


def test_bad_net_name():
    kit = Kit.find("sky130A")
    with pytest.raises(build.BuildError, match="ring_a: net = 'V SS'"):
        build.make(kit, "guard_ring", "ring_a", {"tap": "ptap", "inner": [1.0, 1.0], "net": "V SS"})


def test_island_with_inner_and_transistor():
    kit = Kit.find("sky130A")
    values = {"inner": [2.0, 2.0], "nfet": {"w": 2.0, "l": 0.5, "fingers": 2}}
    with pytest.raises(build.BuildError, match="island_a: an island takes inner or nfet"):
        build.make(kit, "dnw_island", "island_a", values)
