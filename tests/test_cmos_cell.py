# ------------------------------------------------------------------------------
# tests/test_cmos_cell.py      CMOS row primitive of the driver cells
# ------------------------------------------------------------------------------

import importlib.util
import re
import tomllib

import klayout.db as kdb
import pytest

from drosh import build
from drosh.kit import LAYERS, Kit
from drosh.primitives import ParameterError
from drosh.primitives.cmos_cell import RISER, CmosCell

INVERTER = {
    "ports": ["A", "Y", "VDDA", "VSS"],
    "nfets": [{"name": "MN", "w": 1.0, "l": 0.5, "d": "Y", "g": "A", "s": "VSS"}],
    "pfets": [{"name": "MP", "w": 2.0, "l": 0.5, "d": "Y", "g": "A", "s": "VDDA"}],
}


@pytest.fixture(scope="module")
def kit():
    return Kit.find("sky130A")


def _with(**changes):
    values = {key: [dict(item) for item in value] if key != "ports" else list(value)
              for key, value in INVERTER.items()}
    values.update(changes)
    return values


def _region(canvas, key):
    index = canvas.layout.find_layer(*LAYERS[key])
    return kdb.Region(canvas.cell.begin_shapes_rec(index)).merged()


# ------------------------------------------------------------------------------
# Drawn cell
# ------------------------------------------------------------------------------

def test_inverter_draws_ports_on_tracks_and_rings(kit):
    canvas = CmosCell(kit, **_with()).layout("inv")
    labels = {text for _, text, _ in canvas.labels}
    assert labels == {"A", "Y", "VDDA", "VSS"}
    metals = {text: metal for metal, text, _ in canvas.labels}
    assert metals["A"] == metals["Y"] == "met3"
    assert metals["VDDA"] == metals["VSS"] == "met1"


def test_each_net_has_one_track(kit):
    cell = CmosCell(kit, **_with())
    cell.layout("inv")
    assert set(cell.tracks) == {"A", "Y"}
    tracks = sorted(cell.tracks.values(), key=lambda box: box.y1)
    assert tracks[1].y1 - tracks[0].y2 >= kit.rule("m3_space")


def test_two_supplies_get_two_wells_far_enough_apart(kit):
    pfets = [{"name": "MP1", "w": 1.0, "l": 0.5, "d": "Y", "g": "A", "s": "VDDD"},
             {"name": "MP2", "w": 1.0, "l": 0.5, "d": "Z", "g": "Y", "s": "VDDA"}]
    nfets = [{"name": "MN1", "w": 1.0, "l": 0.5, "d": "Y", "g": "A", "s": "VSS"},
             {"name": "MN2", "w": 1.0, "l": 0.5, "d": "Z", "g": "Y", "s": "VSS"}]
    canvas = CmosCell(kit, ["A", "Z", "VDDD", "VDDA", "VSS"], nfets, pfets).layout("two")
    wells = list(_region(canvas, "nwell").each())
    assert len(wells) == 2
    left, right = sorted((well.bbox() for well in wells), key=lambda box: box.left)
    assert (right.left - left.right) * canvas.layout.dbu >= 2.0


def test_risers_of_the_latch_never_touch(kit, root):
    data = tomllib.loads((root / "drosh" / "cells.toml").read_text())
    entry = dict(next(cell for cell in data["cell"] if cell["name"] == "level_shifter"))
    for key in ("name", "kind"):
        entry.pop(key)
    cell = CmosCell(kit, **entry)
    canvas = cell.layout("ls")
    metal2 = _region(canvas, "met2")
    assert metal2.space_check(round(kit.rule("m2_space") / canvas.layout.dbu)).is_empty()


# ------------------------------------------------------------------------------
# Parameters refused
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("changes, message", [
    ({"ports": ["A", "Y", "Q", "VDDA", "VSS"]}, "port Q reaches no device"),
    ({"ports": ["A", "A", "VDDA", "VSS"]}, "named twice"),
    ({"nfets": []}, "at least one nfet"),
    ({"pfets": "MP"}, "at least one pfet"),
    ({"nfets": [{"name": "MN", "w": 1.0, "l": 0.5, "d": "Y", "g": "A", "s": "VDDA"}]},
     "source must be on VSS"),
    ({"nfets": [{"name": "MN", "w": 1.0, "l": 0.5, "d": "VDDA", "g": "A", "s": "VSS"}]},
     "VDDA is a supply"),
    ({"nfets": [{"name": "MN", "w": 1.0, "l": 0.5, "d": "Y", "g": "A", "s": "VSS", "m": 2}]},
     "unknown nfet parameter 'm'"),
    ({"nfets": [{"name": "MN", "w": 1.0, "d": "Y", "g": "A", "s": "VSS"}]}, "misses parameter l"),
    ({"nfets": [{"name": "MN", "w": 0.415, "l": 0.5, "d": "Y", "g": "A", "s": "VSS"}]},
     "below the minimum"),
    ({"nfets": [{"name": "MP", "w": 1.0, "l": 0.5, "d": "Y", "g": "A", "s": "VSS"}]},
     "MP is given twice"),
    ({"nfets": [{"name": "MN", "w": 1.0, "l": 0.5, "d": "Y", "g": 3, "s": "VSS"}]},
     "g must be a net name"),
])
def test_bad_cell_is_refused(kit, changes, message):
    with pytest.raises(ParameterError, match=re.escape(message)):
        CmosCell(kit, **_with(**changes))


def test_split_supply_is_refused(kit):
    pfets = [{"name": "MP1", "w": 1.0, "l": 0.5, "d": "Y", "g": "A", "s": "VDDA"},
             {"name": "MP2", "w": 1.0, "l": 0.5, "d": "Y", "g": "A", "s": "VDDD"},
             {"name": "MP3", "w": 1.0, "l": 0.5, "d": "Y", "g": "A", "s": "VDDA"}]
    with pytest.raises(ParameterError, match="side by side in one n-well"):
        CmosCell(kit, **_with(pfets=pfets))


def test_risers_crossing_in_every_order_are_refused(kit):
    # The nfet's gate rises to A under the pfet's gate on B, and its drain to B
    # under the pfet's drain on A, so neither track can go first.
    nfets = [{"name": "MN", "w": 1.0, "l": 0.5, "d": "B", "g": "A", "s": "VSS"}]
    pfets = [{"name": "MP", "w": 1.0, "l": 0.5, "d": "A", "g": "B", "s": "VDDA"}]
    with pytest.raises(ParameterError, match="cross each other"):
        CmosCell(kit, ["A", "B", "VDDA", "VSS"], nfets, pfets).layout("cross")


def test_gap_just_below_the_least_is_refused(kit):
    nfets = [{"name": "MN", "w": 1.0, "l": 0.5, "d": "Y", "g": "A", "s": "VSS", "gap": -0.005}]
    with pytest.raises(ParameterError, match="inner side"):
        CmosCell(kit, **_with(nfets=nfets))


def test_build_writes_no_spice_for_a_cmos_cell(root, tmp_path):
    build.build(root / "drosh" / "cells.toml", tmp_path, only=["gate_driver"])
    assert (tmp_path / "gds" / "gate_driver.gds").is_file()
    assert not (tmp_path / "spice" / "gate_driver.spice").exists()


def test_riser_holds_via2_enclosure(kit):
    assert (RISER - kit.rule("via2")) / 2 >= kit.rule("m2_over_via2") - 1e-9


# ------------------------------------------------------------------------------
# Schematics
# ------------------------------------------------------------------------------

def _schematics(root):
    spec = importlib.util.spec_from_file_location("schematics", root / "xschem" / "schematics.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_schematics_follow_the_device_tables(root):
    schematics = _schematics(root)
    cells = schematics.cmos_cells()
    assert sorted(cells) == ["cc_driver", "gate_driver", "level_shifter"]
    for name, cell in cells.items():
        assert (root / "xschem" / f"{name}.sch").read_text() == schematics.schematic(name, cell), name


def test_schematic_labels_every_pin(root):
    schematics = _schematics(root)
    cell = schematics.cmos_cells()["gate_driver"]
    text = schematics.schematic("gate_driver", cell)
    assert text.count("lab_pin.sym") == 4 * len(cell["devices"])
    assert "{name=MNN L=0.5 W=2 " in text
    assert "{ipin.sym}" in text and text.count("{iopin.sym}") == 2


def test_schematic_of_a_cell_without_title_fails(root, tmp_path):
    schematics = _schematics(root)
    with pytest.raises(KeyError):
        schematics.schematic("unlisted_cell", schematics.cmos_cells()["cc_driver"])
