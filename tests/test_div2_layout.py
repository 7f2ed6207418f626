"""Divide-by-2 layout: pins, CLK access and the sizes the nine columns hold"""

import klayout.db as db
import pytest
from conftest import access_points, labels, region

from mesa_audit.tech import LAYER, layer_tuple
from mesa_clk.layout.div2 import SIZES, div2
from mesa_clk.layout.flop import WIDE_TI3

NAME = "mesa_clk__div2_1"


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
    assert len(access_points(built[NAME], "CLK")) >= 2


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
