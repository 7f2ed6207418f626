"""Double-height row template"""

from dataclasses import dataclass, field

import gdsfactory as gf

from mesa_audit.tech import LAYER, PIN_LAYERS, RAIL_WIDTH, rule

SITE_WIDTH = 0.46
ROW_HEIGHT = 2.72
CELL_HEIGHT = 2 * ROW_HEIGHT
GRID = rule("x.2")

# bands of the hd profile, bottom half; the top half is its mirror about VPWR
NWELL_BAND = (1.305, CELL_HEIGHT - 1.305)
NWELL_OVERHANG = 0.19
NSDM_BOTTOM = (-0.19, 1.015)
PSDM_BAND = (1.355, CELL_HEIGHT - 1.355)
HVTP_BAND = (1.25, CELL_HEIGHT - 1.25)
LI_RAIL_HALF = 0.085
RAILS = {"VGND": [0.0, CELL_HEIGHT], "VPWR": [ROW_HEIGHT]}


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 4)


def mirror(y: float) -> float:
    """The top half's coordinate of a bottom-half height."""
    return snap(CELL_HEIGHT - y)


@dataclass
class Cell:
    """A cell under construction: rectangles and labels in um on the kit's layers."""

    name: str
    columns: int
    component: gf.Component = field(init=False)

    def __post_init__(self):
        self.component = gf.Component(self.name)

    @property
    def width(self) -> float:
        return snap(self.columns * SITE_WIDTH)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"{self.name}: empty rectangle on {layer} at {x0}, {y0}")
        self.component.add_polygon([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], layer=layer)

    def label(self, text, layer, x, y):
        self.component.add_label(text, position=(snap(x), snap(y)), layer=layer)

    def pin(self, name, layer_name, x0, y0, x1, y1):
        """A pin shape with its label at the centre, on a routing layer's pin and label purposes."""
        _, pin, label = PIN_LAYERS[layer_name]
        self.rect(pin, x0, y0, x1, y1)
        self.label(name, label, (x0 + x1) / 2, (y0 + y1) / 2)


def frame(name: str, columns: int, implants: bool = True, well_pins: bool = True) -> Cell:
    """Rails, wells, implant bands and markers of a double-height cell."""
    cell = Cell(name, columns)
    width = cell.width
    half = RAIL_WIDTH / 2

    # rails, with li1 and mcon under both VGND rails
    for net, heights in RAILS.items():
        for y in heights:
            cell.rect(LAYER.MET1, 0, y - half, width, y + half)
            cell.pin(net, "met1", 0, y - half, width, y + half)
    for y in RAILS["VGND"]:
        cell.rect(LAYER.LI1, 0, y - LI_RAIL_HALF, width, y + LI_RAIL_HALF)
        for column in range(columns):
            x = column * SITE_WIDTH + SITE_WIDTH / 2
            cell.rect(LAYER.MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    # wells; the p-well bands are the substrate and carry only the VNB label
    cell.rect(LAYER.NWELL, -NWELL_OVERHANG, NWELL_BAND[0], width + NWELL_OVERHANG, NWELL_BAND[1])
    # well pins sit under the rails' first column, as in the hd cells; a tap ties its wells inside
    x = SITE_WIDTH / 2
    if well_pins:
        cell.rect(LAYER.NWELL_PIN, x - 0.085, ROW_HEIGHT - 0.085, x + 0.085, ROW_HEIGHT + 0.085)
        cell.label("VPB", LAYER.NWELL_LABEL, x, ROW_HEIGHT)
        for y in RAILS["VGND"]:
            cell.rect(LAYER.PWELL_PIN, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            cell.label("VNB", LAYER.PWELL_LABEL, x, y)
    cell.rect(LAYER.HVTP, 0, HVTP_BAND[0], width, HVTP_BAND[1])

    if implants:
        cell.rect(LAYER.NSDM, 0, NSDM_BOTTOM[0], width, NSDM_BOTTOM[1])
        cell.rect(LAYER.NSDM, 0, mirror(NSDM_BOTTOM[1]), width, mirror(NSDM_BOTTOM[0]))
        cell.rect(LAYER.PSDM, 0, PSDM_BAND[0], width, PSDM_BAND[1])

    cell.rect(LAYER.AREAID_SC, 0, 0, width, CELL_HEIGHT)
    cell.rect(LAYER.PR_BOUNDARY, 0, 0, width, CELL_HEIGHT)
    return cell
