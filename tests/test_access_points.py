"""The layout tests' count of router access points on an li1 pin, on small written layouts"""

import klayout.db as db
import pytest
from conftest import access_points

from mesa_audit.tech import LAYER, layer_tuple


def layout_with(pin_box, metal_boxes=(), label="A"):
    """A cell with one li1 pin (um box), its label at the pin's centre, and met1 boxes."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cell")

    def box(values):
        return db.Box(*(round(value * 1000) for value in values))

    pin = box(pin_box)
    cell.shapes(layout.layer(*layer_tuple(LAYER.LI1_PIN))).insert(pin)
    if label:
        cell.shapes(layout.layer(*layer_tuple(LAYER.LI1_LABEL))).insert(db.Text(label, db.Trans(pin.center())))
    for values in metal_boxes:
        cell.shapes(layout.layer(*layer_tuple(LAYER.MET1))).insert(box(values))
    return layout


PIN = (1.0, 0.8, 1.17, 1.6)  # crosses the met1 tracks at 0.85, 1.19 and 1.53, with an mcon fitting at 1.19 only


def test_one_point_on_a_free_pin():
    assert access_points(layout_with(PIN), "A") == [pytest.approx(1.19)]


@pytest.mark.parametrize("gap, points", [(0.14, 1), (0.135, 0)])
def test_metal_beside_the_landing(gap, points):
    # the landing's right edge is at 1.085 + 0.145; metal at gap past it leaves the point or takes it
    left = 1.085 + 0.145 + gap
    found = access_points(layout_with(PIN, [(left, 0.0, left + 0.2, 3.0)]), "A")
    assert len(found) == points


def test_pin_too_short_for_an_mcon():
    assert access_points(layout_with((1.0, 1.1, 1.17, 1.26)), "A") == []


def test_missing_label_fails():
    with pytest.raises(KeyError, match="no li1 label A"):
        access_points(layout_with(PIN, label=""), "A")
