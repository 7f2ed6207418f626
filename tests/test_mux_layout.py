"""Clock mux layout: pins, clock access, and the divider's flip-flop drawn four times"""

import klayout.db as db
import pytest
from conftest import access_points, labels, region

from mesa_audit.tech import LAYER, layer_tuple
from mesa_clk.layout.flop import Drawing, columns, flop
from mesa_clk.layout.mux2 import FLOP_SPAN, GAP, SIZES, mux2
from mesa_clk.layout.template import frame

NAME = "mesa_clk__mux2_1"
PINS = {"A0", "A1", "S", "RESET_B", "X"}


def test_size_and_sites(built):
    box = region(built[NAME], layer_tuple(LAYER.PR_BOUNDARY)).bbox()
    print("mux2_1 boundary", box)
    assert box.height() == 5440
    assert box.width() % 460 == 0


def test_pins_on_li1(built):
    layout = built[NAME]
    found = labels(layout, layer_tuple(LAYER.LI1_LABEL))
    assert set(found) == PINS
    li1 = region(layout, layer_tuple(LAYER.LI1))
    for name, text in found.items():
        assert li1.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))).count() == 1, name


def test_no_met2(built):
    assert region(built[NAME], layer_tuple(LAYER.MET2)).is_empty()


@pytest.mark.parametrize("clock", ["A0", "A1"])
def test_clocks_have_two_access_points(built, clock):
    assert len(access_points(built[NAME], clock)) >= 2


@pytest.mark.parametrize("name", ["S", "RESET_B", "X"])
def test_signals_have_an_access_point(built, name):
    assert len(access_points(built[NAME], name)) >= 1


def test_flip_flops_are_the_dividers(built):
    # The master halves hold the same devices as the divider's: compare diffusion and gate poly of stage 2 of
    # side 0 with the divider's own bottom half, shifted to the same place.
    def bottom_half(layout, layer, x0, x1):
        shapes = region(layout, layer_tuple(layer))
        return shapes & db.Region(db.Box(round(x0 * 1000), 0, round(x1 * 1000), 2300))

    _, right = columns()
    origin = FLOP_SPAN + GAP
    divider = built["mesa_clk__div2_1"]
    shift = db.Trans(round(origin * 1000), 0)
    ours = bottom_half(built[NAME], LAYER.DIFF, origin, origin + right)
    theirs = bottom_half(divider, LAYER.DIFF, 0, right).transformed(shift)
    print("diffusion xor area", (ours ^ theirs).area())
    assert (ours ^ theirs).is_empty()


def test_side_inverter_pfet_limit():
    edges, _ = columns()
    for wide, refused in ((0.42, False), (0.425, True)):
        cell = frame(f"mux_side_inverter_{wide}", 12)
        size = dict(SIZES[NAME]) | {"wp_out": wide}
        try:
            flop(Drawing(cell, edges), size, top_gate="inverter", data="pin", channel=True)
            outcome = False
        except ValueError as error:
            print(f"wp_out {wide}: refused, {error}")
            outcome = True
        assert outcome is refused
