"""Divide-by-2 cell: the shared flip-flop with its slave's s1 fed back to D"""

from .flop import DIFF_LEFT, Drawing, columns, flop
from .template import frame

# Sizes from the schematic sweep in doc/studies.rst; cells/spice carries the same values.
SIZES = {"mesa_clk__div2_1": {"wn_clk": 0.42, "wp_clk": 0.42, "wp_ti3": 0.49, "wn_nand": 0.42, "wn_out": 0.42,
                             "wp_out": 0.64}}


def div2(name: str = "mesa_clk__div2_1", size: dict | None = None):
    size = size or SIZES[name]
    cell = frame(name, columns=9)
    edges, _ = columns()
    d = Drawing(cell, edges)
    shapes = flop(d, size, top_gate="output", data="toggle")
    if shapes.diff_right > cell.width - DIFF_LEFT:
        raise ValueError(f"{name}: the diffusion ends at {shapes.diff_right}, too near the cell's side")

    # pins: CLK on the clock inverter's gate, RESET_B on row 3, Q on the output inverter's drain
    d.pin("CLK", "li1", *shapes.clock)
    d.pin("RESET_B", "li1", *shapes.reset)
    d.pin("Q", "li1", *shapes.top_drain)
    d.merge_npc()
    return cell
