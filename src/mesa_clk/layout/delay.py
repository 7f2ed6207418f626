"""Delay cell: four inverters, the middle two long-channel"""

from mesa_audit.tech import rule

from .mos import ENDCAP, LI_END, LICON, Stack, diffusion_contacts, gate, mcon, poly_contact, strap
from .template import CELL_HEIGHT, ROW_HEIGHT, frame, mirror, snap

LEFT = 0.135  # diffusion stays half of difftap.3 inside the cell

# Sizes from the schematic sweep in doc/studies.rst; cells/spice carries the same values.
SIZES = {"mesa_clk__delay_1": {"long": 0.5, "wn_bottom": 0.42, "wp_bottom": 0.79, "wn_top": 0.5, "wp_top": 0.55}}
POLY_SPACE = rule("poly.2")

# bottom-half heights; the top half is their mirror about VPWR
NDIFF_BOTTOM = 0.235
PDIFF_TOP = 2.30
N_LICON = (0.335, 0.505)
LOWER_ARM = (0.755, 0.925)
PAD_ROW = (1.105, 1.275)
UPPER_ARM = (1.445, 1.615)
CROSS_ROW = (2.72, 2.89)


def delay(name: str = "mesa_clk__delay_1", size: dict | None = None):
    """The delay cell; size overrides the cell's SIZES entry, as the sweep does."""
    size = size or SIZES[name]
    cell = frame(name, columns=4)
    items = ["c", 0.15, "c", size["long"], "c"]

    # diffusions: bottom half holds stages 1 and 2, the top half stages 4 and 3 above them
    n_bottom = Stack(LEFT, NDIFF_BOTTOM, NDIFF_BOTTOM + size["wn_bottom"], items)
    p_bottom = Stack(LEFT, PDIFF_TOP - size["wp_bottom"], PDIFF_TOP, items)
    n_top = Stack(LEFT, mirror(NDIFF_BOTTOM + size["wn_top"]), mirror(NDIFF_BOTTOM), items)
    p_top = Stack(LEFT, mirror(PDIFF_TOP), mirror(PDIFF_TOP - size["wp_top"]), items)
    for stack in (n_bottom, p_bottom, n_top, p_top):
        stack.draw(cell)
    if n_bottom.right > cell.width - LEFT:
        raise ValueError(f"{name}: the diffusion ends at {n_bottom.right}, too near the cell's side")
    if p_bottom.bottom < PAD_ROW[1] + rule("licon.9"):
        raise ValueError(f"{name}: stage 1 and 2's p diffusion reaches {p_bottom.bottom}, too near the poly contacts")
    drain_left, source, drain_right = n_bottom.contacts
    short, long = n_bottom.gates

    # licons; the n sources sit low to leave room for stage 1's lower arm
    for column in range(3):
        diffusion_contacts(cell, n_bottom, column, *N_LICON, count=1)
        diffusion_contacts(cell, n_top, column, mirror(N_LICON[1]), mirror(N_LICON[0]), count=1)
    p_drain_high = diffusion_contacts(cell, p_bottom, 0)[1]
    diffusion_contacts(cell, p_bottom, 2)
    p_source_low = diffusion_contacts(cell, p_bottom, 1, p_bottom.top - 0.24, p_bottom.top - 0.04, count=1)[0]
    p_top_low = diffusion_contacts(cell, p_top, 0)[0]
    diffusion_contacts(cell, p_top, 2)
    p_source_high = diffusion_contacts(cell, p_top, 1)[1]

    # gates
    gate(cell, *short, n_bottom.bottom - ENDCAP, p_bottom.top + ENDCAP)
    gate(cell, *long, n_bottom.bottom - ENDCAP, p_bottom.top + ENDCAP)
    gate(cell, *short, p_top.bottom - ENDCAP, n_top.top + ENDCAP)

    # stage 3's gate starts under the VPWR rail and steps aside around stage 4's poly contact
    cross = (snap(long[1] - rule("licon.8") - LICON), CROSS_ROW[0])
    step_low, step_high = snap(p_top.top + ENDCAP), snap(n_top.bottom - ENDCAP)
    gate(cell, *long, cross[1] - 0.08, step_low)
    gate(cell, snap(long[0] + 0.115), long[1], step_low, step_high)
    gate(cell, *long, step_high, n_top.top + ENDCAP)
    poly_contact(cell, *cross, pad=(long[0], cross[1] - 0.08, long[1], cross[1] + LICON + 0.08))

    # A: poly contact on stage 1's gate, between the arms of stage 1's drain
    a_licon = (snap(short[0] - 0.01), PAD_ROW[0])
    poly_contact(cell, *a_licon, pad=(a_licon[0] - 0.05, a_licon[1] - 0.08, a_licon[0] + LICON + 0.05, a_licon[1] + LICON + 0.08))
    a_pad = (0.145, PAD_ROW[0], 0.775, PAD_ROW[1])
    strap(cell, *a_pad)
    cell.pin("A", "li1", *a_pad)

    # stage 1's drain: both arms meet over stage 2's poly contact
    n12 = (snap(drain_right - rule("li.3") - LICON), PAD_ROW[0])
    reach = snap(n12[0] + LICON)
    poly_contact(cell, *n12)
    strap(cell, drain_left, N_LICON[0] - LI_END, drain_left + LICON, LOWER_ARM[1])
    strap(cell, drain_left, LOWER_ARM[0], reach, LOWER_ARM[1])
    strap(cell, n12[0], LOWER_ARM[0], reach, UPPER_ARM[1])
    strap(cell, drain_left, UPPER_ARM[0], reach, UPPER_ARM[1])
    strap(cell, drain_left, UPPER_ARM[0], drain_left + LICON, p_drain_high + LI_END)

    # stage 2's drain: up to the rail's height and across to stage 3's gate
    strap(cell, drain_right, N_LICON[0] - LI_END, drain_right + LICON, CROSS_ROW[1])
    strap(cell, cross[0] - LI_END, CROSS_ROW[0], drain_right + LICON, CROSS_ROW[1])

    # sources: n to the VGND rails, p through one strap under the VPWR rail
    strap(cell, source, 0.0, source + LICON, N_LICON[1] + LI_END)
    strap(cell, source, mirror(N_LICON[1] + LI_END), source + LICON, CELL_HEIGHT)
    strap(cell, source, p_source_low - LI_END, source + LICON, p_source_high + LI_END)
    mcon(cell, source + LICON / 2, ROW_HEIGHT)

    # stage 3's drain to stage 4's gate, its poly pad clear of stage 3's full-width poly above and below
    lowest = step_low + POLY_SPACE + 0.08
    highest = step_high - POLY_SPACE - 0.08 - LICON
    if lowest > highest:
        raise ValueError(f"{name}: no room for stage 4's poly contact between {step_low} and {step_high}")
    n34 = (snap(short[1] - 0.035), snap((lowest + highest) / 2))
    poly_contact(cell, *n34)
    strap(cell, n34[0], n34[1] - LI_END, drain_right + LICON, n34[1] + LICON + LI_END)
    strap(cell, drain_right, p_top_low - LI_END, drain_right + LICON, mirror(N_LICON[0] - LI_END))

    # X: stage 4's drain
    x_strap = (drain_left, p_top_low - LI_END, drain_left + LICON, mirror(N_LICON[0] - LI_END))
    strap(cell, *x_strap)
    cell.pin("X", "li1", *x_strap)
    return cell
