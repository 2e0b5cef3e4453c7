# ------------------------------------------------------------------------------
# tests/test_draw.py      Child instances, extent and written hierarchy
# ------------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from drosh.draw import Box, Canvas, GridError
from drosh.kit import LAYERS


def _pair():
    parent = Canvas("parent")
    child = Canvas("child", parent.layout)
    child.rect("met1", 0, 0, 1, 0.5)
    child.rect("hvi", -2, -2, 3, 3)
    child.label("met1", "A", Box(0, 0, 1, 0.5))
    return parent, child


def test_placed_child_is_written_under_one_top(tmp_path):
    parent, child = _pair()
    parent.rect("met2", 0, 0, 0.5, 0.5)
    placed = parent.place(child, 2.0, 1.0)
    assert (placed.x1, placed.y1, placed.x2, placed.y2) == pytest.approx((0, -1, 5, 4))

    path = tmp_path / "parent.gds"
    parent.write(path)
    layout = kdb.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == ["parent"]
    assert sorted(cell.name for cell in layout.each_cell()) == ["child", "parent"]
    instance = next(layout.top_cell().each_inst())
    assert instance.cell.name == "child"
    assert (instance.dcplx_trans.disp.x, instance.dcplx_trans.disp.y) == pytest.approx((2.0, 1.0))


def test_unplaced_cell_is_left_out(tmp_path):
    parent, child = _pair()
    Canvas("stray", parent.layout).rect("met1", 0, 0, 1, 1)
    parent.place(child)
    parent.write(tmp_path / "parent.gds")
    layout = kdb.Layout()
    layout.read(str(tmp_path / "parent.gds"))
    assert sorted(cell.name for cell in layout.each_cell()) == ["child", "parent"]


def test_place_off_grid_fails():
    parent, child = _pair()
    with pytest.raises(GridError, match="grid"):
        parent.place(child, 0.0025, 0)


def test_place_from_another_layout_fails():
    parent = Canvas("parent")
    other = Canvas("other")
    with pytest.raises(ValueError, match="another layout"):
        parent.place(other)


def test_place_in_a_loop_fails():
    parent, child = _pair()
    parent.place(child)
    with pytest.raises(ValueError, match="loop"):
        child.place(parent)
    with pytest.raises(ValueError, match="loop"):
        parent.place(parent)


def test_same_name_twice_in_one_layout_fails():
    parent, _ = _pair()
    with pytest.raises(ValueError, match="child is drawn twice"):
        Canvas("child", parent.layout)


def test_extent_leaves_markers_out_and_sees_children():
    parent, child = _pair()
    parent.place(child, 1.0, 0)
    parent.rect("met2", -0.5, 0, 0, 2)
    extent = parent.extent()
    assert (extent.x1, extent.y1, extent.x2, extent.y2) == pytest.approx((-0.5, 0, 2, 2))
    assert parent.bbox().x1 == pytest.approx(-1.0)


def test_repeated_labels_move_with_the_child():
    parent, child = _pair()
    parent.place(child, 1.0, 2.0)
    parent.repeat_labels(child, 1.0, 2.0)
    metal, text, box = parent.labels[0]
    assert (metal, text) == ("met1", "A")
    assert (box.x1, box.y1) == pytest.approx((1.0, 2.0))
    texts = list(parent.cell.shapes(parent.layout.layer(*LAYERS["met1_label"])).each())
    assert [shape.text.string for shape in texts] == ["A"]
    parent.repeat_labels(child, skip=("A",))
    assert len(parent.labels) == 1
