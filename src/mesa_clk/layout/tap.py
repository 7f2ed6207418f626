"""Double-height well tap"""

from mesa_audit.tech import LAYER, rule

from .mos import LI_END, LICON, licon_column, mcon, strap
from .template import CELL_HEIGHT, LI_RAIL_HALF, ROW_HEIGHT, frame, mirror

TAP_X = (0.145, 0.315)
P_TAP = (0.32, 0.845)
N_TAP = (1.525, mirror(1.525))
TAP_END = rule("licon.7")


def tap(name: str = "mesa_clk__tap_1"):
    cell = frame(name, columns=1, implants=False, well_pins=False)
    width = cell.width

    # p-taps to VGND in both outer bands
    for low, high in (P_TAP, (mirror(P_TAP[1]), mirror(P_TAP[0]))):
        cell.rect(LAYER.TAP, TAP_X[0], low, TAP_X[1], high)
        cell.rect(LAYER.PSDM, 0, low - 0.13, width, high + 0.13)
        placed = licon_column(cell, TAP_X[0], low + TAP_END, high - TAP_END)
        rail = 0.0 if low < ROW_HEIGHT else CELL_HEIGHT
        strap(cell, *TAP_X[:1], min(rail, placed[0][0] - LI_END), TAP_X[1], max(rail, placed[-1][1] + LI_END))

    # n-tap to VPWR across the middle band
    cell.rect(LAYER.TAP, TAP_X[0], N_TAP[0], TAP_X[1], N_TAP[1])
    cell.rect(LAYER.NSDM, 0, N_TAP[0] - 0.125, width, N_TAP[1] + 0.125)
    placed = licon_column(cell, TAP_X[0], N_TAP[0] + TAP_END, N_TAP[1] - TAP_END)
    strap(cell, TAP_X[0], placed[0][0] - LI_END, TAP_X[1], placed[-1][1] + LI_END)

    # A full-width li1 strip under VPWR meets the strip of an hd neighbour edge to edge.
    strap(cell, 0, ROW_HEIGHT - LI_RAIL_HALF, width, ROW_HEIGHT + LI_RAIL_HALF)
    mcon(cell, (TAP_X[0] + TAP_X[1]) / 2, ROW_HEIGHT)

    # n+ implant stays on the rails' edges as in the hd row, so a neighbour's band has no gap
    cell.rect(LAYER.NSDM, 0, -0.19, width, P_TAP[0] - 0.13)
    cell.rect(LAYER.NSDM, 0, mirror(P_TAP[0] - 0.13), width, CELL_HEIGHT + 0.19)
    return cell
