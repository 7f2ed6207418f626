"""Diffusion past each gate, the kit's poly.7, in every generated cell and in the divider at its widest slave input pfets

signoff's drc check does not report diffusion that stops less than poly.7 past a gate over part of the gate's
width, as where a wider pfet's diffusion steps down beside it, so it is measured here.
"""

import klayout.db as db
import pytest
from conftest import short_source_drains

from mesa_audit.tech import LAYER, layer_tuple, rule
from mesa_clk.layout.build import GENERATORS
from mesa_clk.layout.div2 import SIZES, div2
from mesa_clk.layout.flop import WIDE_TI3

POLY_7 = rule("poly.7")


def drawn(rectangles: dict) -> db.Layout:
    """A layout of one cell from {layer: [(x0, y0, x1, y1) in um]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, boxes in rectangles.items():
        index = layout.layer(*layer_tuple(layer))
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    return layout


def stepped(extension: float) -> db.Layout:
    """A 0.42 um pfet strip, 0.49 um wide from the left up to extension past the gate's right edge."""
    return drawn({LAYER.DIFF: [(0.0, 0.0, 1.0, 0.42), (0.0, 0.0, 0.40 + extension, 0.49)],
                  LAYER.POLY: [(0.25, -0.13, 0.40, 0.62)]})


def test_step_at_the_limit_passes():
    assert short_source_drains(stepped(POLY_7), POLY_7).is_empty()


def test_step_just_short_of_the_limit_fails():
    found = short_source_drains(stepped(POLY_7 - 0.005), POLY_7)
    assert found.count() == 1
    assert found.bbox() == db.Box(645, 420, 650, 490)


def test_either_side_of_a_gate_is_measured():
    left = drawn({LAYER.DIFF: [(0.0, 0.0, 1.0, 0.42)], LAYER.POLY: [(0.245, -0.13, 0.395, 0.55)]})
    right = drawn({LAYER.DIFF: [(0.0, 0.0, 1.0, 0.42)], LAYER.POLY: [(0.605, -0.13, 0.755, 0.55)]})
    assert short_source_drains(left, POLY_7).bbox() == db.Box(-5, 0, 0, 420)
    assert short_source_drains(right, POLY_7).bbox() == db.Box(1000, 0, 1005, 420)


@pytest.mark.parametrize("missing", [LAYER.DIFF, LAYER.POLY])
def test_missing_layer_fails(missing):
    layers = {LAYER.DIFF: [(0.0, 0.0, 1.0, 0.42)], LAYER.POLY: [(0.25, -0.13, 0.40, 0.55)]}
    del layers[missing]
    with pytest.raises(ValueError, match="no layer"):
        short_source_drains(drawn(layers), POLY_7)


@pytest.mark.parametrize("name", sorted(name for name in GENERATORS if name != "mesa_clk__tap_1"))  # the tap has no gate
def test_generated_cells(built, name):
    found = short_source_drains(built[name], POLY_7)
    print(name, [str(polygon.to_dtype(0.001)) for polygon in found.each()])
    assert found.is_empty()


@pytest.mark.parametrize("wide", [SIZES["mesa_clk__div2_1"]["wp_ti3"], WIDE_TI3])
def test_divider_slave_input_pfets(tmp_path, wide):
    name = f"div2_ti3_{round(wide * 1000)}"
    path = tmp_path / f"{name}.gds"
    div2(name, dict(SIZES["mesa_clk__div2_1"]) | {"wp_ti3": wide}).component.write_gds(path, with_metadata=False)
    layout = db.Layout()
    layout.read(str(path))
    found = short_source_drains(layout, POLY_7)
    print(name, [str(polygon.to_dtype(0.001)) for polygon in found.each()])
    assert found.is_empty()
