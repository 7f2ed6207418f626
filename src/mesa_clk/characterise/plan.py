"""Index grids and the parts of each cell's characterisation"""

from dataclasses import dataclass

# Five slews and loads about the hd drive-1 table centre (0.1225 ns, 8.8 fF); constraints as the kit's. The loads
# end at 60 fF, where the mux's X already rises in about 1.7 ns at tt, past the library's 1.5 ns slew limit.
SLEWS = (0.01e-9, 0.035e-9, 0.1225e-9, 0.43e-9, 1.5e-9)
LOADS = (0.5e-15, 2.0e-15, 8.8e-15, 25e-15, 60e-15)
CONSTRAINT_SLEWS = (0.01e-9, 0.5e-9, 1.5e-9)
CENTRE = 2  # index of the table centre in SLEWS and LOADS
CONSTRAINT_LOAD = 8.8e-15  # output load while constraints and pulse widths are searched
PERIOD_SLEW, PERIOD_LOAD = SLEWS[CENTRE], LOADS[CENTRE]
PERIOD_CYCLES = 9  # rising clock edges in a minimum period run, so that eight whole cycles are judged
PUSH_OUT = 0.05  # a constraint is where the delay it guards is 5 % above nominal
NOMINAL_LEAD = 10e-9  # data edge ahead of the clock for the nominal delay

COST = {"mesa_clk__mux2_1": 4}  # a transient's cost against the small cells

CELLS = ("mesa_clk__delay_1", "mesa_clk__div2_1", "mesa_clk__mux2_1", "mesa_clk__tap_1")
CORNERS = ("tt", "ss")


@dataclass(frozen=True)
class Part:
    cell: str
    corner: str
    name: str
    transients: int  # at most, every search at its cap

    @property
    def key(self) -> str:
        return f"{self.corner}/{self.cell}/{self.name}"


def grid(count_per_point: int = 1) -> int:
    return len(SLEWS) * len(LOADS) * count_per_point


# transients of one search at most: the bracket's two ends, eight steps, and one more end where a neighbour's
# bracket misses; a pulse search adds its shortest pulse and a doubled longest one
SEARCH = 2 + 8 + 1
PULSE_SEARCH = SEARCH + 2


def constraint_table() -> int:
    """One three-by-three constraint table: a capped search at each point."""
    return len(CONSTRAINT_SLEWS) ** 2 * SEARCH


def pulse_table() -> int:
    """One pulse-width table from one start: a nominal delay and a capped search at each slew."""
    return len(CONSTRAINT_SLEWS) * (1 + PULSE_SEARCH)


# parts of each cell, with their transients at the caps; tables include the leakage states and one run of leakage
PARTS = {
    "mesa_clk__delay_1": [("tables", grid() + 2 + 1)],
    "mesa_clk__div2_1": [("tables", grid() + 6 + 1),
                         ("reset", len(CONSTRAINT_SLEWS) + 2 * constraint_table()),
                         # high and low CLK from five starts, low RESET_B from two; the minimum period
                         ("pulses", (5 + 5 + 2) * pulse_table() + 1 + SEARCH)],
    "mesa_clk__mux2_1": [("tables", grid(2) + 16 + 1),
                         ("select", 2 * (len(CONSTRAINT_SLEWS) + 2 * constraint_table())),
                         ("reset", 2 * (len(CONSTRAINT_SLEWS) + 2 * constraint_table())),
                         ("pulses", 5 * pulse_table())],
    "mesa_clk__tap_1": [],
}


def parts(cells=CELLS, corners=CORNERS) -> list[Part]:
    """One ngspice process each, in the order they are submitted: the mux's first, as its transients cost most."""
    found = [Part(cell, corner, name, count) for corner in corners for cell in cells for name, count in PARTS[cell]]
    return sorted(found, key=lambda part: (-part.transients * COST.get(part.cell, 1), part.key))
