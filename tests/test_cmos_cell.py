# ------------------------------------------------------------------------------
# tests/test_cmos_cell.py      CMOS row primitive of the driver cells
# ------------------------------------------------------------------------------

import importlib.util
import re
import tomllib

import klayout.db as kdb
import pytest

from drosh import build
from drosh.draw import Box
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
    ({"nfets": [{"name": "MN", "w": 1.0, "l": 0.5, "d": "Y", "g": "A", "s": "VSS", "well": "VSS"}]},
     "nfet MN: only a pfet takes a well"),
    ({"pfets": [{"name": "MP", "w": 2.0, "l": 0.5, "d": "Y", "g": "A", "s": "VDDA", "well": "VSS"}]},
     "pfet MP: well VSS is the p-tap ring's net"),
    ({"pfets": [{"name": "MP", "w": 2.0, "l": 0.5, "d": "Y", "g": "A", "s": "VDDA", "well": "NW"}]},
     "pfet MP: well NW is on no terminal or port"),
    ({"pfets": [{"name": "MP", "w": 2.0, "l": 0.5, "d": "Y", "g": "A", "s": "VSS", "well": "VDDA"}]},
     "its source must be on VDDA, its own ring, or on a signal net"),
])
def test_bad_cell_is_refused(kit, changes, message):
    with pytest.raises(ParameterError, match=re.escape(message)):
        CmosCell(kit, **_with(**changes))


# ------------------------------------------------------------------------------
# Pairs, resistors and capacitors
# ------------------------------------------------------------------------------

PAIR = {"name": "MN12", "device": "nfet", "w": 2.0, "l": 1.0, "fingers": 2, "a": "A1", "b": "A2",
        "s": "TN", "ga": "Y", "gb": "A"}
FOLDED = _with(
    ports=["A", "Y", "VDDA", "VSS"],
    nfets=[{"name": "MT", "w": 1.0, "l": 1.0, "d": "TN", "g": "A", "s": "VSS"},
           {"name": "MC", "w": 1.0, "l": 1.0, "d": "Y", "g": "A1", "s": "A2"}],
    pfets=[{"name": "MP", "w": 2.0, "l": 1.0, "d": "A1", "g": "A2", "s": "VDDA", "gap": 25.0},
           {"name": "MQ", "w": 2.0, "l": 1.0, "d": "A2", "g": "A2", "s": "S1", "well": "VDDA"},
           {"name": "MT2", "w": 2.0, "l": 1.0, "d": "TP", "g": "A2", "s": "VDDA"}],
    pairs=[dict(PAIR),
           {**PAIR, "name": "MP12", "device": "pfet", "s": "TP", "well": "TP", "a": "S1", "b": "Y"}],
    resistors=[{"name": "RB", "p": "TN", "n": "VSS", "segments": 2, "length": 2.0}],
    capacitors={"w": 2.0, "l": 2.0, "counts": [1, 2], "nets": ["A1", "A2"], "bottom": "Y"})


def _folded(**changes):
    values = {key: [dict(item) for item in value] if isinstance(value, list) and key != "ports"
              else value for key, value in FOLDED.items()}
    values.update(changes)
    return values


@pytest.fixture(scope="module")
def folded(kit):
    cell = CmosCell(kit, **_folded())
    return cell, cell.layout("folded")


def _touches(region, x, y):
    point = kdb.Region(kdb.Box(round(x * 1000) - 1, round(y * 1000) - 1,
                               round(x * 1000) + 1, round(y * 1000) + 1))
    return region.interacting(point)


def _reaches(cell, canvas, x, y, net):
    """Whether the metal2 at (x, y) lands by a via2 on the track of net."""
    track = cell.tracks[net]
    box = kdb.Region(kdb.DBox(track.x1, track.y1, track.x2, track.y2).to_itype(canvas.layout.dbu))
    metal2 = _touches(_region(canvas, "met2"), x, y)
    return not (metal2 & _region(canvas, "via2") & box).is_empty()


def test_pair_dummies_are_tied_to_the_ring(kit, folded):
    cell, canvas = folded
    li = _region(canvas, "li")
    licon = kit.rule("licon")
    for name, net in (("MN12", "VSS"), ("MP12", "TP")):
        pair = next(pair for pair in cell.pairs if pair.name == name)
        ring = cell.rings[net]
        on_ring = _touches(li, ring.inner.x1 - 0.145, ring.inner.centre[1])
        for x, y in pair.row.dummy_gates:
            point = cell.frames[name].map(Box(x, y + licon / 2, x, y + licon / 2))
            assert not (_touches(li, point.x1, point.y1) & on_ring).is_empty(), (name, x)


def test_pair_buses_reach_their_tracks(kit, folded):
    cell, canvas = folded
    for name in ("MN12", "MP12"):
        pair = next(pair for pair in cell.pairs if pair.name == name)
        for net, box in pair.buses.items():
            assert _reaches(cell, canvas, *cell.frames[name].map(box).centre, net), (name, net)


def test_free_nfet_source_reaches_its_track(kit, folded):
    cell, canvas = folded
    device = next(device for device in cell.nfets if device.name == "MC")
    source = cell.frames["MC"].map(device.device.columns[0])
    assert _reaches(cell, canvas, *source.centre, "A2")


def test_pfets_stand_in_one_well_for_each_well_net(kit, folded):
    cell, canvas = folded
    assert [well for well, _ in cell.groups] == ["VDDA", "TP"]
    assert [item.name for item in cell.groups[0][1]] == ["MP", "MQ", "MT2"]
    wells = sorted((box.bbox() for box in _region(canvas, "nwell").each()), key=lambda box: box.left)
    assert len(wells) == 2
    assert (wells[1].left - wells[0].right) * canvas.layout.dbu >= 2.0


def test_track_of_a_ring_net_is_tied_to_its_ring(kit, folded):
    cell, canvas = folded
    ring = cell.rings["TP"]
    half = ring.metal_width / 2
    corner = (ring.metal.x1 + half, ring.metal.y1 + half)
    assert _reaches(cell, canvas, *corner, "TP")
    assert not (_touches(_region(canvas, "via"), *corner) & _touches(_region(canvas, "met1"), *corner)).is_empty()


def test_resistor_and_capacitors_are_drawn_and_listed(kit, folded):
    cell, canvas = folded
    assert _region(canvas, "polyres").count() == 2
    assert _region(canvas, "capm").count() == 3 * 5
    kinds = [kind for kind, *_ in cell.instances()]
    assert kinds.count("resistor") == 2 and kinds.count("capacitor") == 3 * 5
    assert kinds.count("nfet") == 2 + 6 and kinds.count("pfet") == 3 + 6


def test_follower_schematic_holds_every_strip_and_unit(root):
    text = (root / "xschem" / "follower.sch").read_text()
    assert text.count("res_xhigh_po_0p35.sym") == 6
    assert text.count("cap_mim_m3_1.sym") == 36
    assert text.count("{name=MN12_") == 10 and text.count("{name=MP12_") == 18
    assert "{name=MN12_0 L=5 W=10 " in text


@pytest.mark.parametrize("changes, message", [
    ({"pairs": [{**PAIR, "m": 2}]}, "unknown pair parameter 'm'"),
    ({"pairs": [{key: value for key, value in PAIR.items() if key != "a"}]},
     "pair MN12 misses parameter a"),
    ({"pairs": [{**PAIR, "b": "TN"}]}, "pair MN12: a, b and s must be three nets"),
    ({"pairs": [{**PAIR, "gb": "Y"}]}, "pair MN12: ga and gb must be two nets"),
    ({"pairs": [{**PAIR, "well": "TN"}]}, "pair MN12: only a pfet pair takes a well"),
    ({"pairs": [{**PAIR, "device": "pfet", "well": "VSS"}]}, "pair MN12: well VSS is the p-tap"),
    ({"pairs": [{**PAIR, "device": "pmos"}]}, "pair MN12: device must be nfet or pfet"),
    ({"pairs": [{**PAIR, "fingers": 65}]}, "pair MN12: finger count = 65 is above the maximum"),
    ({"pairs": [{**PAIR, "s": "VSS"}]}, "pair MN12: net VSS is a supply"),
    ({"pairs": [{**PAIR, "name": "MT"}]}, "device name MT is given twice"),
    ({"pairs": {"name": "MN12"}}, "pairs must be a list of tables"),
    ({"resistors": [{"name": "RB", "p": "TN", "n": "VSS", "segments": 2, "length": 0.505}]},
     "resistor RB: resistor length = 0.505 um is below the minimum"),
    ({"resistors": [{"name": "RB", "p": "TN", "n": "VSS", "segments": 3, "length": 2.0}]},
     "resistor RB: segments = 3 is odd"),
    ({"resistors": [{"name": "RB", "p": "TN", "n": "TN", "segments": 2, "length": 2.0}]},
     "resistor RB: p and n must be two nets"),
    ({"resistors": [{"name": "RB", "p": "TN", "n": "VDDA", "segments": 2, "length": 2.0}]},
     "resistor RB: net VDDA is a supply"),
    ({"resistors": [{"name": "RB", "p": "TN", "segments": 2, "length": 2.0}]},
     "resistor RB misses parameter n"),
    ({"capacitors": {"w": 2.0, "l": 2.0, "counts": [1, 2], "nets": ["A1", "A2"], "bottom": "Y",
                     "m": 1}}, "unknown capacitors parameter 'm'"),
    ({"capacitors": {"w": 2.0, "l": 2.0, "counts": [1, 2], "nets": ["A1", "A2"]}},
     "capacitors miss parameter bottom"),
    ({"capacitors": {"w": 0.995, "l": 2.0, "counts": [1, 2], "nets": ["A1", "A2"], "bottom": "Y"}},
     "capacitors: unit width = 0.995 um is below the minimum"),
    ({"capacitors": {"w": 2.0, "l": 2.0, "counts": [1, 2], "nets": ["A1", "ZZ"], "bottom": "Y"}},
     "capacitors: net ZZ reaches no other device or port"),
    ({"capacitors": {"w": 2.0, "l": 2.0, "counts": [1, 2], "nets": ["A1", "A2"], "bottom": "VSS"}},
     "capacitors: net VSS is a supply"),
    ({"capacitors": [2.0]}, "capacitors must be a table"),
])
def test_bad_pair_resistor_or_capacitor_is_refused(kit, changes, message):
    with pytest.raises(ParameterError, match=re.escape(message)):
        CmosCell(kit, **_folded(**changes))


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
    assert sorted(cells) == ["cc_driver", "follower", "gate_driver", "level_shifter"]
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
