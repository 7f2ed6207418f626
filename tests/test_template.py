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


RAILS = [(-0.24, 0.24), (2.48, 2.96), (5.2, 5.68)]
FINGER = 0.3  # widest met1 that may join a rail from inside the cell, as a supply finger


def rail_shapes(metal: db.Region, width: float):
    """Each rail band's met1 across and past the cell, and the met1 outside the bands that joins a rail."""
    wide = round(width * 1000)
    bands = [db.Box(-1000, round(y0 * 1000), wide + 1000, round(y1 * 1000)) for y0, y1 in RAILS]
    across = [um(piece.bbox()) for band in bands for piece in (metal & db.Region(band)).merged().each()]
    outside = metal.merged() - db.Region(bands)
    joined = outside.interacting(db.Region([band.enlarged(0, 1) for band in bands]))
    return across, [um(polygon.bbox()) for polygon in joined.each()]


@pytest.mark.parametrize("name", NAMES)
def test_rails(built, name):
    # Each rail band holds one full-width rectangle and nothing past the cell's sides; met1 that joins a rail
    # from inside the cell is a supply finger, no wider than FINGER.
    width = um(region(built[name], layer_tuple(LAYER.PR_BOUNDARY)).bbox())[2]
    across, joined = rail_shapes(region(built[name], layer_tuple(LAYER.MET1)), width)
    print(name, "rails", across, "fingers", joined)
    assert [box for box in across] == [(0, y0, width, y1) for y0, y1 in RAILS]
    assert all(box[2] - box[0] <= FINGER for box in joined)


def box_region(*boxes):
    return db.Region([db.Box(*(round(value * 1000) for value in box)) for box in boxes])


@pytest.mark.parametrize("extra, passes", [
    ((), True),
    (((1.0, 2.96, 1.14, 3.4),), True),            # a finger
    (((1.0, 2.96, 1.0 + FINGER + 0.005, 3.4),), False),  # just past the widest finger
    (((0, 2.96, 2.0, 3.0),), False),              # a second rail's worth of metal on one
    (((-0.1, 2.48, 0, 2.96),), False),            # a rail past the cell's side
])
def test_rail_shapes_cases(extra, passes):
    width = 2.76
    metal = box_region(*[(0, y0, width, y1) for y0, y1 in RAILS], *extra)
    across, joined = rail_shapes(metal, width)
    outcome = across == [(0, y0, width, y1) for y0, y1 in RAILS] and all(box[2] - box[0] <= FINGER for box in joined)
    assert outcome is passes


def test_rail_shapes_missing_rail_fails():
    width = 2.76
    across, _ = rail_shapes(box_region((0, -0.24, width, 0.24), (0, 5.2, width, 5.68)), width)
    assert across != [(0, y0, width, y1) for y0, y1 in RAILS]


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
