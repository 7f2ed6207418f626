"""LEF against GDS family and the library's rails: each rule just inside and just past its limit"""

import pytest
from audit_cells import HEIGHT, PIN_A, WIDTH, AuditCell, audit, load, standard_cell

from mesa_audit.library import Rail
from mesa_audit.tech import LAYER

LI1_RAIL = (0, -0.085, WIDTH, 0.085)
MCON = (0.145, -0.085, 0.315, 0.085)
INSIDE = (0.5, 1.5, 0.67, 2.2)  # li1 of no pin


# size

@pytest.mark.parametrize("size, difference", [
    ((1.38, 2.72), None),
    ((1.385, 2.72), 0.005),
    ((1.375, 2.72), 0.005),
    ((1.38, 2.725), 0.005),
    ((1.385, 2.73), 0.01),  # height differs more
    ((1.39, 2.725), 0.01),  # width differs more
])
def test_size(tmp_path, size, difference):
    cell = standard_cell()
    cell.size = size
    found = audit(tmp_path, "LEF.SIZE", cell)
    assert [finding.value for finding in found] == ([] if difference is None else [difference])


def test_size_missing(tmp_path):
    cell = standard_cell()
    cell.size = None
    assert [finding.message for finding in audit(tmp_path, "LEF.SIZE", cell)] == ["the macro has no SIZE"]


def test_size_is_not_checked_against_itself(tmp_path):
    cell = standard_cell(markers=())
    cell.size = (1.385, HEIGHT)
    assert audit(tmp_path, "LEF.SIZE", cell) == []


# pin shapes

@pytest.mark.parametrize("box, outside", [
    (PIN_A, None),
    ((1.065, 0.7, 1.24, 1.3), 0.003),     # 5 nm past on the right
    ((1.065, 0.695, 1.235, 1.3), 0.00085),  # 5 nm past at the bottom
])
def test_pin_shape_on_its_label(tmp_path, box, outside):
    cell = standard_cell()
    cell.pins["A"].rects = [("li1", box)]
    found = audit(tmp_path, "LEF.PIN_SHAPE", cell)
    assert [finding.value for finding in found] == ([] if outside is None else [outside])


@pytest.mark.parametrize("cut, outside", [(True, None), (False, 0.2346)])
def test_pin_shape_through_a_cut(tmp_path, cut, outside):
    cell = standard_cell()
    cell.pin("VGND", "li1", LI1_RAIL, use="GROUND", labelled=False)
    if cut:
        cell.draw(LAYER.MCON, MCON)
    found = audit(tmp_path, "LEF.PIN_SHAPE", cell)
    assert [(finding.value, finding.message.split(": ")[0]) for finding in found] == (
        [] if outside is None else [(outside, "pin VGND")])


@pytest.mark.parametrize("joined, outside", [(True, None), (False, 0.102)])
def test_pin_shape_through_poly(tmp_path, joined, outside):
    cell = standard_cell()
    cell.pin("A", "li1", (0.5, 0.7, 0.67, 1.3), labelled=False)
    cell.draw(LAYER.LICON1, (1.065, 0.915, 1.235, 1.085))
    if joined:
        cell.draw(LAYER.LICON1, (0.5, 0.915, 0.67, 1.085))
    cell.draw(LAYER.POLY, (0.45, 0.865, 1.285, 1.135))
    found = audit(tmp_path, "LEF.PIN_SHAPE", cell)
    assert [finding.value for finding in found] == ([] if outside is None else [outside])


@pytest.mark.parametrize("gate, outside", [(False, None), (True, 0.102)])
def test_pin_shape_through_diffusion(tmp_path, gate, outside):
    cell = standard_cell()
    cell.pin("A", "li1", (0.5, 0.7, 0.67, 1.3), labelled=False)
    cell.draw(LAYER.LICON1, (1.065, 0.915, 1.235, 1.085))
    cell.draw(LAYER.LICON1, (0.5, 0.915, 0.67, 1.085))
    cell.draw(LAYER.DIFF, (0.45, 0.865, 1.285, 1.135))
    if gate:
        cell.draw(LAYER.POLY, (0.8, 0.6, 0.95, 1.4))
    found = audit(tmp_path, "LEF.PIN_SHAPE", cell)
    assert [finding.value for finding in found] == ([] if outside is None else [outside])


def test_pin_shape_on_another_net(tmp_path):
    cell = standard_cell()
    cell.draw(LAYER.LI1, INSIDE)
    cell.pins["A"].rects.append(("li1", INSIDE))
    found = audit(tmp_path, "LEF.PIN_SHAPE", cell)
    assert [finding.value for finding in found] == [0.119]


def test_pin_shape_without_label(tmp_path):
    cell = standard_cell(signal=False)
    cell.pin("A", "li1", PIN_A, labelled=False)
    found = audit(tmp_path, "LEF.PIN_SHAPE", cell)
    assert [finding.value for finding in found] == [0.102]
    assert found[0].message.endswith("which has no li1")


# pin set

def test_pin_set_same(tmp_path):
    assert audit(tmp_path, "LEF.PIN_SET", standard_cell()) == []


def test_pin_set_extra_label(tmp_path):
    cell = standard_cell()
    cell.draw(LAYER.LI1, INSIDE)
    cell.label("B", "li1", 0.585, 1.85)
    assert [finding.message for finding in audit(tmp_path, "LEF.PIN_SET", cell)] == ["GDS label B on li1 is no LEF pin"]


def test_pin_set_missing_label(tmp_path):
    cell = standard_cell(signal=False)
    cell.pin("A", "li1", PIN_A, labelled=False)
    assert [finding.message for finding in audit(tmp_path, "LEF.PIN_SET", cell)] == ["LEF pin A has no label in the GDS"]


@pytest.mark.parametrize("pin, use, message", [
    ("A", "CLOCK", None),
    ("VPWR", "SIGNAL", "pin VPWR has USE SIGNAL in the LEF, where the kit's naming makes it a power pin"),
    ("VGND", "POWER", "pin VGND has USE POWER in the LEF, where the kit's naming makes it a ground pin"),
    ("A", "POWER", "pin A has USE POWER in the LEF, where the kit's naming makes it a signal pin"),
])
def test_pin_set_use(tmp_path, pin, use, message):
    cell = standard_cell()
    cell.pins[pin].use = use
    found = audit(tmp_path, "LEF.PIN_SET", cell)
    assert [finding.message for finding in found] == ([] if message is None else [message])


def test_pin_set_ignores_labels_of_children(tmp_path):
    cell = standard_cell()
    child = AuditCell("child", None)
    child.draw(LAYER.LI1, INSIDE)
    child.label("net1", "li1", 0.585, 1.85)
    cell.children.append(child)
    assert audit(tmp_path, "LEF.PIN_SET", cell) == []


# obstructions

@pytest.mark.parametrize("layer, drawn, obstruction, uncovered", [
    ("li1", LAYER.LI1, INSIDE, None),
    ("li1", LAYER.LI1, (0.5, 1.5, 0.665, 2.2), 0.0035),
    ("li1", LAYER.LI1, (0.5, 1.505, 0.67, 2.2), 0.00085),
    ("met1", LAYER.MET1, INSIDE, None),
    ("met1", LAYER.MET1, (0.505, 1.5, 0.67, 2.2), 0.0035),
])
def test_obstruction(tmp_path, layer, drawn, obstruction, uncovered):
    cell = standard_cell()
    cell.draw(drawn, INSIDE)
    cell.obstruct(layer, obstruction)
    found = audit(tmp_path, "LEF.OBSTRUCTION", cell)
    assert [finding.value for finding in found] == ([] if uncovered is None else [uncovered])


def test_obstruction_of_another_layer(tmp_path):
    cell = standard_cell()
    cell.draw(LAYER.LI1, INSIDE)
    cell.obstruct("met1", INSIDE)
    assert [finding.value for finding in audit(tmp_path, "LEF.OBSTRUCTION", cell)] == [0.119]


def test_obstruction_and_pin_together(tmp_path):
    cell = standard_cell()
    cell.draw(LAYER.LI1, (1.065, 1.3, 1.235, 1.8))
    cell.obstruct("li1", (1.065, 1.3, 1.235, 1.8))
    assert audit(tmp_path, "LEF.OBSTRUCTION", cell) == []


# rails

WIDE = [Rail("VGND", "met1", 0, 480), Rail("VPWR", "met1", 2720, 480)]
NARROW = [Rail("VGND", "met1", 0, 340), Rail("VPWR", "met1", 2720, 340)]


@pytest.mark.parametrize("widths, rails", [
    ([0.48, 0.48, 0.34], WIDE),
    ([0.34, 0.48, 0.48], WIDE),
    ([0.34, 0.34, 0.48], NARROW),
    ([0.48, 0.34, 0.34], NARROW),
])
def test_rails_of_most_cells(tmp_path, widths, rails):
    cells = [standard_cell(f"cell_{index}", rail_width=width) for index, width in enumerate(widths)]
    found = load(tmp_path, *cells).rails
    print(f"rails of {widths}: {found}")
    assert found == rails


def test_rails_run_the_full_width(tmp_path):
    cells = [standard_cell(f"cell_{index}") for index in range(3)]
    for cell in cells:
        cell.pins["VPWR"].rects = [("met1", (0.005, HEIGHT - 0.24, WIDTH, HEIGHT + 0.24))]
    found = load(tmp_path, *cells).rails
    print(f"rails: {found}")
    assert found == WIDE[:1]
