"""Double-height template and generated cells"""

import klayout.db as db
import pytest
from conftest import labels, region

from mesa_audit.tech import LAYER, layer_tuple
from mesa_clk.layout.build import GENERATORS
from mesa_clk.layout.template import Cell, frame

NAMES = sorted(GENERATORS)


def um(box: db.Box) -> tuple:
    return tuple(round(value / 1000, 4) for value in (box.left, box.bottom, box.right, box.top))


@pytest.mark.parametrize("name", NAMES)
def test_boundary_is_double_height_on_the_site(built, name):
    boundary = region(built[name], layer_tuple(LAYER.PR_BOUNDARY))
    assert boundary.count() == 1
    left, bottom, right, top = um(boundary.bbox())
    assert (left, bottom, top) == (0, 0, 5.44)
    assert round(right / 0.46, 6) == int(round(right / 0.46))
    assert um(region(built[name], layer_tuple(LAYER.AREAID_SC)).bbox()) == (left, bottom, right, top)


@pytest.mark.parametrize("name", NAMES)
def test_rails(built, name):
    width = um(region(built[name], layer_tuple(LAYER.PR_BOUNDARY)).bbox())[2]
    metal = region(built[name], layer_tuple(LAYER.MET1))
    rails = [um(polygon.bbox()) for polygon in metal.each() if polygon.bbox().width() >= round(width * 1000)]
    assert sorted(rails, key=lambda box: box[1]) == [(0, -0.24, width, 0.24), (0, 2.48, width, 2.96), (0, 5.2, width, 5.68)]


@pytest.mark.parametrize("name", NAMES)
def test_nwell_band(built, name):
    width = um(region(built[name], layer_tuple(LAYER.PR_BOUNDARY)).bbox())[2]
    wells = [um(polygon.bbox()) for polygon in region(built[name], layer_tuple(LAYER.NWELL)).each()]
    assert wells == [(-0.19, 1.305, round(width + 0.19, 4), 4.135)]


@pytest.mark.parametrize("name", NAMES)
def test_every_vertex_on_the_manufacturing_grid(built, name):
    layout = built[name]
    off = []
    for index in layout.layer_indexes():
        for polygon in db.Region(layout.top_cell().begin_shapes_rec(index)).each():
            off += [point for point in polygon.each_point_hull() if point.x % 5 or point.y % 5]
    assert not off, f"{len(off)} vertices off the 5 nm grid, first at {off[0]}"


def test_frame_width_follows_columns():
    assert frame("frame_three", columns=3).width == 1.38


def test_empty_rectangle_is_refused():
    cell = Cell("empty_rect", 1)
    with pytest.raises(ValueError, match="empty rectangle"):
        cell.rect(LAYER.LI1, 0.1, 0.1, 0.1, 0.5)


def test_pins_are_labelled_on_li1(built):
    layout = built["mesa_clk__delay_1"]
    found = labels(layout, layer_tuple(LAYER.LI1_LABEL))
    assert set(found) == {"A", "X"}
    li1 = region(layout, layer_tuple(LAYER.LI1))
    for name, text in found.items():
        assert li1.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))).count() == 1, name
