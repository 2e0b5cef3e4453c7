# ------------------------------------------------------------------------------
# tests/test_mim_array.py      Common-centroid MIM array: limits, pattern, views
# ------------------------------------------------------------------------------

import json
import re
import tomllib

import klayout.db as kdb
import pytest

from drosh import bench, build
from drosh.kit import LAYERS, MIM, RULES, Kit
from drosh.primitives import MimArray, ParameterError
from drosh.primitives.common import MAXIMUM
from drosh.primitives.mim_array import centroids, common_centroid, grid_shape


# Area figure of cap_mim_m3_1, sw_cap_mim_ca (w + sw_cap_mim_dw) (l + sw_cap_mim_dw), in
# fF/um2 and um. The kit's ll and hl sections read parameters_cap_low.spice, lh and
# hh read parameters_cap_high.spice, and tt reads the nominal file.
KIT_MIM = {
    "tt": (2.00, 0.150),
    "ll": (1.78, 0.055),
    "hl": (1.78, 0.055),
    "lh": (2.23, 0.245),
    "hh": (2.23, 0.245),
}


def _unit_ff(corner, w=1.0, l=1.0):
    area, bias = KIT_MIM[corner]
    return area * (w + bias) * (l + bias)


@pytest.fixture(scope="module")
def kit():
    return Kit.find("sky130A")


def _case(cases, tmp_path, **changes):
    """tests/cases/mim_minimum.toml with some of its cell's keys changed or removed."""
    data = tomllib.loads((cases / "mim_minimum.toml").read_text())
    cell = data["cell"][0]
    for key, value in changes.items():
        if value is None:
            cell.pop(key, None)
        else:
            cell[key] = value
    lines = [f'kit = "{data["kit"]}"', "[[cell]]"]
    lines += [f"{key} = {json.dumps(value)}" for key, value in cell.items()]
    path = tmp_path / "case.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def _fails(path, tmp_path, capsys):
    """The build's one error line; neither build() nor the command writes a file."""
    out = tmp_path / "out"
    with pytest.raises(build.BuildError, match=f"^{re.escape(str(path))}: mim_min: "):
        build.build(path, out)
    assert not out.exists()
    status = build.main([str(path), "--out", str(out)])
    error = capsys.readouterr().err
    assert status == 1
    assert not out.exists()
    assert error.count("\n") == 1 and error.startswith(f"drosh.build: {path}: mim_min: ")
    return error


# ------------------------------------------------------------------------------
# Just past each limit, and at it
# ------------------------------------------------------------------------------

def test_minimum_builds(cases, tmp_path):
    written = build.build(cases / "mim_minimum.toml", tmp_path)
    assert sorted(path.name for path in written) == ["mim_min.gds", "mim_min.spice"]
    boxes = _capm(tmp_path / "gds" / "mim_min.gds")
    assert all((box.width(), box.height()) == pytest.approx((1.0, 1.0)) for box in boxes)


def test_least_side_is_capm_width(kit):
    assert RULES["capm_width"] == (1.0, "capm.1")
    assert MimArray(kit, 1.0, 1.0, [1, 2]).w == kit.rule("capm_width")
    with pytest.raises(ParameterError, match="below the minimum of 1.0 um"):
        MimArray(kit, 1.0, 0.995, [1, 2])


def test_readme_bounds_row(root):
    text = (root / "README.md").read_text()
    rows = [line for line in text.splitlines() if line.startswith("| MIM unit width and length |")]
    assert len(rows) == 1, "README.md holds no single bounds row of the MIM unit side"
    least, greatest, unit = [cell.strip() for cell in rows[0].strip("|").split("|")[1:]]
    assert least == f"{RULES['capm_width'][0]:g} ({RULES['capm_width'][1]})"
    assert (greatest, unit) == (f"{MAXIMUM['unit width']:g}", "um")


@pytest.mark.parametrize("changes, message", [
    ({"w": 0.995},                      "unit width = 0.995 um is below the minimum of 1.0 um"),
    ({"l": 0.995},                      "unit length = 0.995 um is below the minimum of 1.0 um"),
    ({"counts": [0, 2]},                "unit count = 0 is below the minimum of 1"),
    ({"counts": [2]},                   "capacitor count = 1 is below the minimum of 2"),
    ({"w": 30.005},                     "unit width = 30.005 um is above the maximum of 30.0 um"),
    ({"counts": [1, 65]},               "unit count = 65 is above the maximum of 64"),
    ({"counts": [2] * 9},               "capacitor count = 9 is above the maximum of 8"),
])
def test_past_a_limit_writes_nothing(cases, tmp_path, capsys, changes, message):
    assert message in _fails(_case(cases, tmp_path, **changes), tmp_path, capsys)


@pytest.mark.parametrize("changes", [{"w": 30.0, "l": 1.0}, {"counts": [1, 64]},
                                     {"counts": [2] * 8}])
def test_at_a_bound_builds(cases, tmp_path, changes):
    assert len(build.build(_case(cases, tmp_path, **changes), tmp_path / "out")) == 2


# ------------------------------------------------------------------------------
# Garbled and missing parameters
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("changes, message", [
    ({"w": "4"},                        "unit width must be a number"),
    ({"l": 2.0025},                     "unit length = 2.0025 um is off the 0.005 um grid"),
    ({"counts": "2, 6"},                "counts must be a list"),
    ({"counts": [2.0, 6]},              "unit count must be a whole number"),
    ({"counts": [True, 2]},             "unit count must be a whole number"),
    ({"counts": None},                  "missing parameter counts"),
    ({"width": 2.0},                    "unknown parameter 'width'"),
    ({"nets": ["A"]},                   "1 nets given for 2 capacitors"),
    ({"nets": ["A", "A"]},              "must all differ"),
    ({"nets": ["A", "BOT"]},            "must all differ"),
    ({"nets": ["A", "B C"]},            "nets entry 'B C' is not a net name"),
    ({"nets": "A B"},                   "nets must be a list"),
    ({"bottom": 0},                     "bottom = 0 is not a net name"),
])
def test_garbled_parameter_fails(cases, tmp_path, capsys, changes, message):
    assert message in _fails(_case(cases, tmp_path, **changes), tmp_path, capsys)


@pytest.mark.parametrize("counts", [[3, 5], [5, 3], [1, 2, 3], [2, 1, 4, 1]])
def test_two_odd_counts_fail(kit, counts):
    with pytest.raises(ParameterError, match="at most one capacitor may have an odd count"):
        MimArray(kit, 4.0, 4.0, counts)


def test_grid_too_small_fails():
    with pytest.raises(ParameterError, match="cannot hold"):
        common_centroid([3, 4], 2, 4)


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("counts, shape", [
    ([2, 6], (2, 4)), ([6, 2], (2, 4)), ([3, 4], (3, 3)), ([4, 3], (3, 3)),
    ([1, 2], (1, 3)), ([2, 8], (2, 5)), ([6, 1, 8, 16], (5, 7)),
])
def test_grid_shape(counts, shape):
    assert grid_shape(counts) == shape


@pytest.mark.parametrize("counts", [[2, 6], [6, 2], [3, 4], [4, 3], [1, 8], [8, 1],
                                    [2, 4, 6], [6, 1, 8, 16], [2, 2]])
def test_pattern_centroids_at_centre(counts):
    rows, columns = grid_shape(counts)
    pattern = common_centroid(counts, rows, columns)
    found = centroids(pattern)
    assert sorted(found) == list(range(len(counts)))
    for k, n in enumerate(counts):
        assert sum(line.count(k) for line in pattern) == n
        assert found[k] == pytest.approx(((columns - 1) / 2, (rows - 1) / 2), abs=1e-12)


def test_pattern_swaps_with_the_counts():
    forward = common_centroid([2, 6], 2, 4)
    backward = common_centroid([6, 2], 2, 4)
    assert [[1 - k for k in line] for line in forward] == backward


def test_ring_of_dummies(kit):
    array = MimArray(kit, 4.0, 4.0, [2, 6])
    rows, columns = len(array.pattern), len(array.pattern[0])
    assert (rows, columns) == (4, 6)
    rim = [array.pattern[r][c] for r in range(rows) for c in range(columns)
           if r in (0, rows - 1) or c in (0, columns - 1)]
    assert rim == [None] * 16


# ------------------------------------------------------------------------------
# Drawn layout and netlist
# ------------------------------------------------------------------------------

def _capm(path):
    layout = kdb.Layout()
    layout.read(str(path))
    layer = layout.find_layer(*LAYERS["capm"])
    assert layer is not None, f"{path.name} holds no capm layer"
    boxes = [shape.dbbox() for shape in layout.top_cell().shapes(layer).each()]
    assert boxes, f"{path.name} holds no capm shape"
    return boxes


@pytest.mark.parametrize("counts, w, l", [([2, 6], 4.0, 4.0), ([6, 2], 4.0, 4.0),
                                          ([3, 4], 5.0, 3.0), ([4, 3], 5.0, 3.0),
                                          ([2, 4, 6], 2.0, 2.5), ([1, 2], 1.0, 1.0),
                                          ([2, 6], 1.0, 1.0)])
def test_drawn_centroids_coincide(kit, tmp_path, counts, w, l):
    array = MimArray(kit, w, l, counts)
    path = tmp_path / "array.gds"
    array.layout("array").write(path)
    boxes = _capm(path)

    # Places from the drawn coordinates alone
    xs = sorted({round(box.left, 3) for box in boxes})
    ys = sorted({round(box.bottom, 3) for box in boxes})
    assert len(boxes) == len(xs) * len(ys) == sum(len(line) for line in array.pattern)
    sums = {}
    for box in boxes:
        assert (box.width(), box.height()) == pytest.approx((w, l))
        k = array.pattern[ys.index(round(box.bottom, 3))][xs.index(round(box.left, 3))]
        x, y, n = sums.get(k, (0.0, 0.0, 0))
        sums[k] = (x + box.center().x, y + box.center().y, n + 1)

    assert [sums[k][2] for k in range(len(counts))] == counts
    centre = ((xs[0] + xs[-1] + w) / 2, (ys[0] + ys[-1] + l) / 2)
    assert centre == pytest.approx(array.centre())
    for k in range(len(counts)):
        x, y, n = sums[k]
        assert (x / n, y / n) == pytest.approx(centre, abs=5e-4)


def test_spice_lists_every_unit(root, tmp_path):
    build.build(root / "drosh" / "cells.toml", tmp_path, only=["mim_a2_b6"])
    cell = next(cell for cell in tomllib.loads((root / "drosh" / "cells.toml").read_text())["cell"]
                if cell["name"] == "mim_a2_b6")
    text = (tmp_path / "spice" / "mim_a2_b6.spice").read_text()
    units = [line.split() for line in text.splitlines() if line.startswith("X")]
    boxes = _capm(tmp_path / "gds" / "mim_a2_b6.gds")

    assert ".subckt mim_a2_b6 A B BOT" in text
    assert len(units) == len(boxes) == 24
    assert all(unit[3] == MIM and len(unit) == 6 for unit in units)
    assert not any(re.search(r"(?i)\bm\s*=", line) for line in text.splitlines())
    tops = [unit[1] for unit in units]
    for net, n in zip(cell["nets"], cell["counts"]):
        assert tops.count(net) == n
        assert all(unit[2] == "BOT" for unit in units if unit[1] == net)
    assert tops.count("BOT") == 24 - sum(cell["counts"])
    assert {unit[4] for unit in units} == {"W=4"} and {unit[5] for unit in units} == {"L=4"}


def test_labels(root, tmp_path):
    build.build(root / "drosh" / "cells.toml", tmp_path, only=["mim_a2_b6"])
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "mim_a2_b6.gds"))
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in layout.top_cell().shapes(index).each(kdb.Shapes.STexts):
            labels[shape.text.string] = (info.layer, info.datatype)
    assert labels == {"A": LAYERS["met4_label"], "B": LAYERS["met4_label"],
                      "BOT": LAYERS["met3_label"]}


# ------------------------------------------------------------------------------
# Unit capacitance
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", sorted(KIT_MIM))
def test_unit_against_the_kit_figure(cases, tmp_path, corner):
    deck = bench.compose((cases / "mim_unit_ac.sp").read_text(), corner=corner)
    values = bench.figures(bench.ngspice(deck, tmp_path))
    assert values["c_unit_ff"] == pytest.approx([_unit_ff(corner)], rel=1e-3, abs=0)


def test_unit_figures_at_tt_and_the_c_corners():
    assert _unit_ff("tt") == pytest.approx(2.645)
    assert _unit_ff("ll") == pytest.approx(1.981, abs=5e-4)
    assert _unit_ff("hh") == pytest.approx(3.457, abs=5e-4)


def test_schematic_of_the_least_units(root, cases, tmp_path):
    build.build(root / "drosh" / "cells.toml", tmp_path, only=["mim_1x1_a1_b2"])
    cell = (tmp_path / "spice" / "mim_1x1_a1_b2.spice").read_text()
    deck = bench.compose((cases / "mim_cell_ac.sp").read_text(), [cell])
    values = bench.figures(bench.ngspice(deck, tmp_path))
    assert values["c_a_ff"] == pytest.approx([_unit_ff("tt")], rel=1e-3, abs=0)
    assert values["c_b_ff"] == pytest.approx([2 * _unit_ff("tt")], rel=1e-3, abs=0)
