"""Glitch-free clock mux: four of the divider's flip-flops around the select logic"""

import math

from mesa_audit.tech import LAYER

from .flop import CHANNEL, DATA_MCON, HALF, M2_MET1, Drawing, columns, flop
from .select import on_track, past_track, select_logic
from .template import SITE_WIDTH, frame, mirror, snap

# Sizes of cells/spice/mesa_clk__mux2_1.spice; the stage 1 flip-flop's top inverter is the side inverter.
SIZES = {"mesa_clk__mux2_1": {"wn_clk": 0.42, "wp_clk": 0.42, "wp_ti3": 0.42, "wn_nand": 0.42, "wn_out": 0.42,
                             "wp_out": 0.42}}

# Each side, from the cell's edge inwards: stage 1 mirrored with its reset end at the edge, a routing gap, and
# stage 2 with its reset end towards the select logic.
FLOP_SPAN = 4.435      # a flip-flop with its reset pad past c4, its npc half of npc.2 inside the edge
GAP = 0.5              # between the two stages of a side
LOGIC = 10.7           # least width of the select logic between the sides
REQUEST, RESET, CLOCK_TOP = CHANNEL
CLOCK_ROW = 1.19       # the side's inverted clock to both clock inverters
REQUEST_LOW = 1.87     # the request row inside the select logic
INNER = 2 * FLOP_SPAN + GAP
BRIDGE = (4.40, 4.55)  # the side's clock in poly from one top inverter's gate contact to the other
STUB = (4.215, 4.615)  # the clock pin's stub to an li1 track, clear of the top drain's contact below it


class Side:
    """One side's frame: the cell's left side as drawn, or its mirror about the cell's centre."""

    def __init__(self, cell, mirrored: bool, npc: list):
        self.cell = cell
        self.mirrored = mirrored
        self.npc = npc

    def drawing(self, origin: float = 0.0, flip: bool = False, edges: dict | None = None, span: float = 0.0):
        if self.mirrored:
            origin, flip = snap(self.cell.width - origin - span), not flip
        return Drawing(self.cell, edges or {}, origin=origin, flip=flip, span=span, npc=self.npc)


def side(cell, mirrored: bool, npc: list, size: dict, clock: str):
    """Stage 1, the gap between the stages and stage 2 of one side, and their wiring up to the select logic."""
    frame_ = Side(cell, mirrored, npc)
    edges, _ = columns()
    first = frame_.drawing(0.0, True, edges, FLOP_SPAN)
    second = frame_.drawing(snap(FLOP_SPAN + GAP), False, edges, FLOP_SPAN)
    d = frame_.drawing()
    stage1 = flop(first, size, top_gate="inverter", data="pin", channel=True)
    stage2 = flop(second, size, top_gate="inverter", data="pin", channel=True)

    # side coordinates of each stage's own x
    def at1(x):
        return snap(FLOP_SPAN - x)

    def at2(x):
        return snap(FLOP_SPAN + GAP + x)

    # the side's clock pin on stage 1's top inverter; stage 2's top inverter drives the inverted clock beside it,
    # its gate joined in poly over both c0 columns between the diffusions
    strip = stage1.top_input
    d.pin(clock, "li1", at1(strip[2]), strip[1], at1(strip[0]), strip[3])
    # Both top inverters' gate contacts are pieces of the clock pin. Where no li1 track crosses one, a stub
    # reaches over the next track inwards, above the top drain's contact.
    for left, right in ((at1(strip[2]), at1(strip[0])), (at2(stage2.top_input[0]), at2(stage2.top_input[2]))):
        if not on_track(d, left, right):
            d.li(right, STUB[0], past_track(d, right, 1), strip[3])
    gate1, gate2 = at1(edges["g1"] + 0.075), at2(edges["g1"] + 0.075)
    d.rect(LAYER.POLY, gate1 - 0.075, BRIDGE[0], gate2 + 0.075, BRIDGE[1])

    # routing columns in the gap: the inverted clock, and stage 1's s2 down to stage 2's D
    drain = (at1(stage1.top_drain[2]), at1(stage1.top_drain[0]))
    clock_x = snap(max(drain) + 0.17 + HALF)
    s2_x = snap(clock_x + 0.34)
    request_x = snap(clock_x - 0.045)

    # inverted clock: the side inverter's drain to both clock inverters' gates, and on to the select logic
    jog = (stage1.top_drain[1], snap(stage1.top_drain[1] + 0.17))
    d.li(min(drain), jog[0], clock_x + HALF, jog[1])
    d.li(clock_x - HALF, CLOCK_ROW - HALF, clock_x + HALF, jog[1])
    clock1 = at1((stage1.clock[0] + stage1.clock[2]) / 2)
    clock2 = at2((stage2.clock[0] + stage2.clock[2]) / 2)
    for x in (clock1, clock_x, clock2):
        d.landing(x, CLOCK_ROW)
    wire(d, clock1, clock2, CLOCK_ROW)
    top_x = snap(sum(drain) / 2)
    d.landing(top_x, CLOCK_TOP)
    d.landing(at2((stage2.top_drain[0] + stage2.top_drain[2]) / 2), CLOCK_TOP)
    wire(d, top_x, INNER, CLOCK_TOP)

    # stage 1's s2 over the gap and down to stage 2's D
    s2_line = stage1.s2_met1
    d.met1(at1(s2_line[0]), s2_line[1], s2_x + HALF + 0.06, s2_line[3])
    d.landing(s2_x, M2_MET1_TOP)
    d.li(s2_x - HALF, DATA_MCON - HALF - 0.03, s2_x + HALF, M2_MET1_TOP + HALF + 0.03)
    d.landing(s2_x, DATA_MCON)
    wire(d, s2_x, at2(stage2.data[0]), DATA_MCON)

    # the request from the select logic over stage 2, down to stage 1's D; near stage 2's reset pad it runs
    # lower, clear of the ready row's landing, and over stage 2's D contact higher
    step = at2(columns()[0]["g5"])
    wire(d, request_x, step, REQUEST)
    wire(d, step, INNER, REQUEST_LOW)
    riser(d, request_x, DATA_MCON, REQUEST)
    wire(d, at1(stage1.data[0]), request_x, DATA_MCON)

    # stage 2's s2 is the side's enable, on to the select logic
    s2_line = stage2.s2_met1
    d.met1(at2(s2_line[0]), s2_line[1], INNER, s2_line[3])

    # ready, the synchronisers' reset from the select logic, along the channel row down to both reset pads
    for stage, at in ((stage1, at1), (stage2, at2)):
        x = at((stage.reset[0] + stage.reset[2]) / 2)
        d.li(x - HALF, RESET - HALF - 0.03, x + HALF, stage.reset[3])
        d.landing(x, RESET)
    wire(d, at1((stage1.reset[0] + stage1.reset[2]) / 2), INNER, RESET)
    return stage1, first


M2_MET1_TOP = mirror(M2_MET1)


def wire(d, x0, x1, y):
    d.met1(min(x0, x1) - 0.07, y - 0.07, max(x0, x1) + 0.07, y + 0.07)


def riser(d, x, y0, y1):
    d.met1(x - 0.07, min(y0, y1), x + 0.07, max(y0, y1))


def mux2(name: str = "mesa_clk__mux2_1", size: dict | None = None):
    size = size or SIZES[name]
    columns_ = math.ceil((2 * INNER + LOGIC) / SITE_WIDTH - 1e-6)
    cell = frame(name, columns=columns_)
    npc = []
    for mirrored, clock in ((False, "A0"), (True, "A1")):
        side(cell, mirrored, npc, size, clock)
    width = snap(cell.width - 2 * INNER)
    logic = Drawing(cell, {}, origin=INNER, npc=npc)
    select_logic(logic, width)
    Drawing(cell, {}, npc=npc).merge_npc()
    return cell
