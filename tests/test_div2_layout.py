"""Divide-by-2 layout: pins, CLK access and the sizes the nine columns hold"""

import klayout.db as db
import pytest
from conftest import labels, region

from mesa_audit.tech import LAYER, layer_tuple
from mesa_clk.layout.div2 import SIZES, div2
from mesa_clk.layout.flop import WIDE_TI3

NAME = "mesa_clk__div2_1"
TRACKS = [0.17 + 0.34 * k for k in range(16)]  # met1 tracks of the kit's technology LEF


def fits(name, **change):
    size = dict(SIZES[NAME]) | change
    try:
        div2(name, size).component.delete()
    except ValueError as error:
        print(f"{name}: refused, {error}")
        return False
    print(f"{name}: fits")
    return True


def test_nine_columns(built):
    box = region(built[NAME], layer_tuple(LAYER.PR_BOUNDARY)).bbox()
    assert (box.width(), box.height()) == (4140, 5440)


def test_pins_on_li1(built):
    layout = built[NAME]
    found = labels(layout, layer_tuple(LAYER.LI1_LABEL))
    assert set(found) == {"CLK", "RESET_B", "Q"}
    li1 = region(layout, layer_tuple(LAYER.LI1))
    for name, text in found.items():
        assert li1.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))).count() == 1, name


def test_no_met2(built):
    assert region(built[NAME], layer_tuple(LAYER.MET2)).is_empty()


def test_clk_has_two_access_points(built):
    # An mcon centred on a met1 track and on the pin's centre line, inside the li1 pin, with a 0.29 by 0.23 um
    # landing at least 0.14 um from all other met1.
    layout = built[NAME]
    pin = region(layout, layer_tuple(LAYER.LI1_PIN))
    clk = labels(layout, layer_tuple(LAYER.LI1_LABEL))["CLK"]
    shape = [polygon.bbox() for polygon in pin.each() if polygon.bbox().contains(db.Point(clk.x, clk.y))][0]
    metal = region(layout, layer_tuple(LAYER.MET1))
    centre = shape.center().x
    points = []
    for track in TRACKS:
        y = round(track * 1000)
        via = db.Box(centre - 85, y - 85, centre + 85, y + 85)
        landing = db.Box(centre - 145, y - 115, centre + 145, y + 115)
        if shape.contains(via.p1) and shape.contains(via.p2) and not metal.interacting(db.Region(landing.enlarged(139))):
            points.append(track)
    print("CLK access points at met1 tracks", points)
    assert len(points) >= 2


def test_default_sizes_fit():
    assert fits("div2_default")


def test_slave_input_pfet_limit():
    assert fits("div2_ti3_inside", wp_ti3=WIDE_TI3)
    assert not fits("div2_ti3_past", wp_ti3=WIDE_TI3 + 0.005)


def test_output_pfet_stays_in_the_well():
    assert fits("div2_out_inside", wp_out=0.815, wn_out=0.42)
    assert not fits("div2_out_past", wp_out=0.82, wn_out=0.42)


def test_output_inverter_leaves_room_for_the_s2_contact():
    assert fits("div2_s2_inside", wp_out=0.55, wn_out=0.92)
    assert not fits("div2_s2_past", wp_out=0.55, wn_out=0.925)


def test_clock_inverter_nfet_leaves_room_for_the_clk_contact():
    assert fits("div2_clk_inside", wn_clk=1.05)
    assert not fits("div2_clk_past", wn_clk=1.055)


@pytest.mark.parametrize("key", ["wp_clk", "wn_nand"])
def test_devices_that_cannot_widen(key):
    assert not fits(f"div2_{key}_past", **{key: 0.425})
