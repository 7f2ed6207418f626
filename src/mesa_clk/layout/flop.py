"""Flip-flop of clocked inverters with reset, shared by the divider and the mux"""

from dataclasses import dataclass

from mesa_audit.tech import LAYER, rule

from .mos import LICON, mcon
from .template import NWELL_BAND, Cell, mirror, snap

WIDE_TI3 = 0.505  # widest slave input pfet that keeps the top jog clear of its gate's end

ENDCAP = rule("poly.8")
DIFF_ENCLOSURE = rule("licon.5a")
HALF = LICON / 2

# Column plan, left to right, shared by both halves. Contact slots hold diffusion contacts and gate slots hold
# poly; the gaps before each slot are chosen so that pads, lanes and straps keep their spacing.
#   bottom (master)                       top (slave)
#   c0  clkb drain                        top inverter drain
#   g1  CLK, clock inverter               top inverter (s2 when it is the output inverter)
#   c1  VGND / VPWR                       VGND / VPWR
#   g2  D, master input                   s2, slave keeper input
#   g3  X: N clkb, P CLK                  X: N clkb, P CLK
#   c2  m1                                s1
#   g4  Y: N CLK, P clkb                  Y: N CLK, P clkb
#   g5  m2, master keeper input           m2, slave input
#   c3  VGND / VPWR                       VGND / VPWR
#   g6  m1, NAND input                    s1, NAND input
#   c35 P: m2 (NAND output)               P: s2 (NAND output)
#   g7  RESET_B                           RESET_B
#   c4  N: m2, P: VPWR                    N: s2, P: VPWR
PLAN = [("c0", 0.0), ("g1", 0.19), ("c1", 0.055), ("g2", 0.10), ("g3", 0.33), ("c2", 0.18), ("g4", 0.18),
        ("g5", 0.30), ("c3", 0.055), ("g6", 0.055), ("c35", 0.055), ("g7", 0.055), ("c4", 0.055)]
DIFF_LEFT = 0.135

# bottom-half heights; the top half is their mirror about VPWR
N_STRIP = (0.235, 0.655)
P_TOP = 2.30
N_LICON = (0.335, 0.505)
N_LICON_HIGH = (0.405, 0.575)  # an mcon on it keeps met1 spacing to the VGND rail
N_MCON_HIGH = 0.495
P_LICON = (2.005, 2.175)
ROW1 = (0.845, 1.015)
ROW3 = (1.475, 1.645)
CLK_LICON = (0.905, 1.075)
JOG = (1.305, 1.455)
MIDDLE_LICON = (2.635, 2.805)
CLK_JOG = (2.64, 2.79)
D_ROW = (2.43, 2.60)
LANE_MCON = (1.185, 1.355)
CUT_END = 2.43  # a cut column ends here below the middle, and at its mirror above
CLKB_MET1 = 0.51
M2_MET1 = 2.09  # over the p diffusion; m2 in the bottom half, s2 in the top
PIN_TOP = 1.615  # an input pin strip on g1 reaches the met1 tracks at 1.19 and 1.53
DATA_MCON = 1.56
TOP_BAR = (1.585, 1.755)  # in the top half, where s2's n drain turns to its p drain in li1

# With a channel, met1 is left free at these heights over the whole flip-flop.
CHANNEL = (1.89, 2.195, mirror(CLKB_MET1))


def columns():
    """The left edge of every slot, keyed by name, and the right end of the diffusion."""
    x = DIFF_LEFT + DIFF_ENCLOSURE
    edges = {}
    width = {"c": LICON, "g": 0.15}
    for name, gap in PLAN:
        x = snap(x + gap)
        edges[name] = x
        x = snap(x + width[name[0]])
    return edges, snap(x + DIFF_ENCLOSURE)


class Drawing:
    """Shapes of one block in um, placed at origin and mirrored in x if flip; the top half mirrors bottom heights.

    Blocks of one cell share the npc list, so that merge_npc sees every box once.
    """

    def __init__(self, cell: Cell, edges: dict, origin: float = 0.0, flip: bool = False, span: float = 0.0,
                 npc: list | None = None):
        self.cell = cell
        self.edges = edges
        self.origin = origin
        self.flip = flip
        self.span = span
        self.npc = [] if npc is None else npc

    def at(self, x):
        """The cell's x of a block's x."""
        return snap(self.origin + (self.span - x if self.flip else x))

    def x(self, slot):
        return self.edges[slot]

    def right(self, slot):
        return snap(self.edges[slot] + LICON)

    def centre(self, slot):
        width = LICON if slot.startswith("c") else 0.15
        return snap(self.edges[slot] + width / 2)

    def rect(self, layer, x0, y0, x1, y1, top=False):
        if top:
            y0, y1 = mirror(y1), mirror(y0)
        self.cell.rect(layer, self.at(x0), y0, self.at(x1), y1)

    def pin(self, name, layer_name, x0, y0, x1, y1, top=False):
        if top:
            y0, y1 = mirror(y1), mirror(y0)
        x0, x1 = sorted((self.at(x0), self.at(x1)))
        self.cell.pin(name, layer_name, x0, y0, x1, y1)
        return x0, y0, x1, y1

    def label(self, name, layer, x, y, top=False):
        self.cell.label(name, layer, self.at(x), mirror(y) if top else y)

    def gate(self, slot, y0, y1, top=False):
        x0 = self.x(slot)
        self.rect(LAYER.POLY, x0, y0, x0 + 0.15, y1, top)

    def licon(self, x_centre, y0, y1, top=False):
        self.rect(LAYER.LICON1, x_centre - HALF, y0, x_centre + HALF, y1, top)

    def poly_pad(self, x_centre, y0, y1, top=False, wide_x=False):
        """A licon on poly with its pad and npc; the pad takes 0.08 along y unless wide_x."""
        self.licon(x_centre, y0, y1, top)
        along_x, along_y = (0.08, 0.05) if wide_x else (0.05, 0.08)
        self.rect(LAYER.POLY, x_centre - HALF - along_x, y0 - along_y, x_centre + HALF + along_x, y1 + along_y, top)
        x0, x1 = sorted((self.at(x_centre - HALF - 0.1), self.at(x_centre + HALF + 0.1)))
        box = (x0, y0 - 0.1, x1, y1 + 0.1)
        self.npc.append((box[0], mirror(box[3]), box[2], mirror(box[1])) if top else box)

    def merge_npc(self):
        """Draw npc, with boxes nearer than npc.2 allows joined into their bounding box."""
        space = rule("npc.2")
        boxes = list(self.npc)
        merged = True
        while merged:
            merged = False
            for i, a in enumerate(boxes):
                for b in boxes[i + 1:]:
                    gap_x = max(b[0] - a[2], a[0] - b[2])
                    gap_y = max(b[1] - a[3], a[1] - b[3])
                    if max(gap_x, gap_y) < space:
                        boxes.remove(a)
                        boxes.remove(b)
                        boxes.append((min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])))
                        merged = True
                        break
                if merged:
                    break
        for box in boxes:
            self.cell.rect(LAYER.NPC, *box)

    def li(self, x0, y0, x1, y1, top=False):
        self.rect(LAYER.LI1, x0, y0, x1, y1, top)

    def mcon(self, x_centre, y_centre, top=False):
        mcon(self.cell, self.at(x_centre), mirror(y_centre) if top else y_centre)

    def landing(self, x_centre, y_centre, top=False):
        """met1 around an mcon: 0.06 along x, 0.03 along y."""
        self.mcon(x_centre, y_centre, top)
        self.rect(LAYER.MET1, x_centre - HALF - 0.06, y_centre - HALF - 0.03, x_centre + HALF + 0.06,
                  y_centre + HALF + 0.03, top)

    def met1(self, x0, y0, x1, y1, top=False):
        self.rect(LAYER.MET1, x0, y0, x1, y1, top)


@dataclass
class FlopShapes:
    """Where a caller reaches the flip-flop, in the block's coordinates (top-half shapes already mirrored)."""

    clock: tuple            # li1 strip on the clock inverter's gate
    data: tuple | None      # D pad's met1 landing centre, when D is a pin
    reset: tuple            # li1 of RESET_B: the row-3 strip, or the pad past c4 with a channel
    s2_met1: tuple          # s2's met1 line in the top half
    top_drain: tuple | None  # li1 strap of the top inverter's drain
    top_input: tuple | None  # li1 strip on the top inverter's gate, when it is not s2's output inverter
    diff_right: float       # the right end of the diffusion, in the block's own x, over both halves


def flop(d: Drawing, size: dict, top_gate: str | None = "output", data: str = "toggle", channel: bool = False):
    """Draw the flip-flop: master latch and clock inverter in the bottom half, slave latch in the top.

    top_gate is "output" for an output inverter on s2 at g1 of the top half, "inverter" for a free inverter there
    and None for none. data is "toggle" for D taken from the slave's s1, or "pin" for a D pad reached in met1.
    With channel, m2 and s2 reach their n drains in li1 and RESET_B leaves through a poly stub past c4, so that
    met1 at the CHANNEL heights is free over the whole block.
    """
    name = d.cell.name
    c = d.centre
    x0, x1 = d.x, d.right
    _, right = columns()
    p_bottom = snap(P_TOP - 0.42)

    clk_licon = (max(CLK_LICON[0], snap(N_STRIP[0] + size["wn_clk"] + rule("licon.14"))),)
    clk_licon = (clk_licon[0], snap(clk_licon[0] + LICON))
    if clk_licon[1] > P_TOP - size["wp_clk"] - rule("licon.9"):
        raise ValueError(f"{name}: no room for the CLK contact between the clock inverter's diffusions")
    # The n-well band ends nwell.5 past the widest pfet, and the D contact keeps licon.9 from the clock inverter's
    # pfet; the reset nfet of the slave NAND can't widen, because poly.7 would push its diffusion under the s1 contact.
    widest_p = snap(P_TOP - (NWELL_BAND[0] + rule("nwell.5")))
    for key in ("wp_out", "wp_ti3", "wp_clk"):
        if size[key] > widest_p:
            raise ValueError(f"{name}: a pfet of {size[key]} um leaves the n-well")
    if size["wp_clk"] > 0.42:
        raise ValueError(f"{name}: a clock inverter pfet wider than 0.42 um comes too near the D contact")
    if size["wn_nand"] > 0.42:
        raise ValueError(f"{name}: the slave NAND's reset nfet has no room to widen")
    if size["wp_ti3"] > WIDE_TI3:
        raise ValueError(f"{name}: a slave input pfet of {size['wp_ti3']} um reaches the top jog")
    top_p_inner = snap(P_TOP - size["wp_out"])            # the top inverter's pfet edge, in bottom-half terms
    bridge_licon = (snap(top_p_inner - rule("licon.9") - LICON), snap(top_p_inner - rule("licon.9")))
    if bridge_licon[0] < N_STRIP[0] + size["wn_out"] + rule("licon.14"):
        raise ValueError(f"{name}: no room for the s2 contact between the top inverter's diffusions")
    in_licon = (max(CLK_LICON[0], snap(N_STRIP[0] + size["wn_out"] + rule("licon.14"))),)
    in_licon = (in_licon[0], snap(in_licon[0] + LICON))
    if top_gate == "inverter" and in_licon[1] > top_p_inner - rule("licon.9"):
        raise ValueError(f"{name}: no room for the top inverter's input contact between its diffusions")
    # Without the bridge, s2 reaches the slave keeper through a pad on row 3, which a wider top pfet would crowd.
    if top_gate != "output" and size["wp_out"] > 0.42:
        raise ValueError(f"{name}: a top inverter pfet wider than 0.42 um comes too near the slave keeper's s2 contact")

    # Slave input pfets wider than the p strip widen it from c2 to poly.7 past g5. The gap from g5 to g6 can't hold
    # that and poly.4 as well, so the top half's g6, c35, g7 and c4 then move right, and g7 turns in the middle.
    strip_p = snap(P_TOP - p_bottom)
    ti3_end = snap(d.x("g5") + 0.15 + rule("poly.7"))
    moved = 0.0
    if size["wp_ti3"] > strip_p:
        moved = max(0.0, snap(ti3_end + rule("poly.4") - d.x("g6")))
    if moved and channel:
        raise ValueError(f"{name}: a slave input pfet wider than {strip_p} um moves the slave NAND, which the channel "
                         "layout doesn't do")

    def tx(slot):
        """The left edge of a slot in the top half."""
        return snap(x0(slot) + (moved if slot in ("g6", "c35", "g7", "c4") else 0.0))

    def tx1(slot):
        return snap(tx(slot) + LICON)

    def tc(slot):
        return snap(c(slot) + tx(slot) - x0(slot))

    top_right = snap(right + moved)

    # diffusions: one N and one P strip in each half, wider where the sizes ask for it
    top_left = DIFF_LEFT if top_gate else snap(x0("c1") - DIFF_ENCLOSURE)
    for top in (False, True):
        left = top_left if top else DIFF_LEFT
        end = top_right if top else right
        d.rect(LAYER.DIFF, left, N_STRIP[0], end, N_STRIP[1], top)
        d.rect(LAYER.DIFF, left, p_bottom, end, P_TOP, top)
    # Wider inverter devices keep poly.7 past their gate and poly.4 before the next one.
    step = snap(d.x("g1") + 0.15 + rule("poly.7"))
    if step > d.x("g2") - rule("poly.4"):
        raise ValueError(f"{name}: no room for the inverters' wider diffusion before g2")
    d.rect(LAYER.DIFF, DIFF_LEFT, N_STRIP[0], step, snap(N_STRIP[0] + size["wn_clk"]))
    d.rect(LAYER.DIFF, DIFF_LEFT, snap(P_TOP - size["wp_clk"]), step, P_TOP)
    if top_gate:
        d.rect(LAYER.DIFF, DIFF_LEFT, N_STRIP[0], step, snap(N_STRIP[0] + size["wn_out"]), top=True)
        d.rect(LAYER.DIFF, DIFF_LEFT, top_p_inner, step, P_TOP, top=True)
    d.rect(LAYER.DIFF, c("c2"), snap(P_TOP - size["wp_ti3"]), ti3_end, P_TOP, top=True)

    # gates of both halves
    n_end, p_end = snap(N_STRIP[0] - ENDCAP), snap(p_bottom - ENDCAP)
    far = mirror(n_end)
    d.gate("g1", n_end, CLK_JOG[1])                       # clock inverter, up to the CLK jog
    if top_gate:
        d.gate("g1", n_end, CUT_END, top=True)            # top inverter
    d.gate("g2", n_end, CUT_END)                          # D
    d.gate("g2", n_end, CUT_END, top=True)                # s2
    d.gate("g3", n_end, ROW1[1] + 0.08)                   # X, N part below the bottom jog
    d.gate("g3", JOG[0], mirror(JOG[0]))                  # X, P parts of both halves: CLK
    d.gate("g3", n_end, ROW1[1] + 0.08, top=True)         # X, N part above the top jog
    d.gate("g4", n_end, JOG[1])                           # Y, N part: CLK from the bottom jog
    d.gate("g4", p_end, mirror(snap(P_TOP - size["wp_ti3"] - ENDCAP)))  # Y, P parts of both halves: clkb
    d.gate("g4", n_end, JOG[1], top=True)                 # Y, N part: CLK from the top jog
    d.gate("g5", n_end, far)                              # m2, whole height
    d.gate("g6", n_end, CUT_END)                          # m1
    d.rect(LAYER.POLY, tx("g6"), n_end, tx("g6") + 0.15, CUT_END, top=True)  # s1
    d.gate("g7", n_end, mirror(CUT_END))                  # RESET_B, whole height, turning in the middle
    d.rect(LAYER.POLY, tx("g7"), n_end, tx("g7") + 0.15, mirror(CUT_END), top=True)

    # jogs: X's P parts to Y's N parts carry CLK, and the clock inverter's gate reaches X through the middle
    for top in (False, True):
        d.rect(LAYER.POLY, d.x("g3"), JOG[0], d.x("g4") + 0.15, JOG[1], top)
    d.rect(LAYER.POLY, d.x("g1"), CLK_JOG[0], d.x("g3") + 0.15, CLK_JOG[1])

    # poly contacts
    d.poly_pad(c("g1"), *clk_licon)                       # CLK
    d.poly_pad(snap(c("g2") + 0.06), *ROW3)               # D, leaning towards its lane
    d.poly_pad(c("g3"), *ROW1)                            # clkb to X, bottom
    d.poly_pad(c("g3"), *ROW1, top=True)                  # clkb to X, top
    d.poly_pad(c("g4"), *MIDDLE_LICON)                    # clkb to Y, in the middle
    d.poly_pad(c("g5"), *ROW3)                            # m2
    d.poly_pad(c("g6"), *ROW1)                            # m1
    d.poly_pad(tc("g6"), *ROW1, top=True)                 # s1
    if top_gate == "output":
        d.rect(LAYER.POLY, d.x("g1"), bridge_licon[0] - 0.08, d.x("g2") + 0.15, bridge_licon[1] + 0.08, top=True)
        d.poly_pad(c("c1"), *bridge_licon, top=True)      # s2 to both top gates
        s2_pad = c("c1")
    else:
        s2_pad = snap(c("g2") + 0.06)
        bridge_licon = ROW3
        d.poly_pad(s2_pad, *bridge_licon, top=True)       # s2 to the slave keeper
    if top_gate == "inverter":
        d.poly_pad(c("g1"), *in_licon, top=True)          # top inverter's input

    # diffusion contacts
    for slot, rows in {"c0": (N_LICON_HIGH, P_LICON), "c1": (N_LICON, P_LICON), "c2": (N_LICON, P_LICON),
                       "c3": (N_LICON, P_LICON), "c35": (None, P_LICON), "c4": (N_LICON_HIGH, P_LICON)}.items():
        for top in (False, True):
            if top and slot == "c0" and not top_gate:
                continue
            n_row, p_row = rows
            if top and slot == "c0":
                n_row = N_LICON
            x = tc(slot) if top else c(slot)
            if n_row:
                d.licon(x, *n_row, top)
            if p_row:
                d.licon(x, *p_row, top)

    # supplies: n sources down to the VGND rails, p sources through the middle to the VPWR rail
    for slot in ("c1", "c3"):
        for top in (False, True):
            d.li(x0(slot), 0.0, x1(slot), N_LICON[1] + 0.08, top)
    # each strap covers the mcon on the VPWR rail from both halves, so that it stays whole where c4 moves
    for slot in ("c1", "c3", "c4"):
        d.li(x0(slot), P_LICON[0] - 0.08, x1(slot), 2.72 + HALF)
        d.li(tx(slot), P_LICON[0] - 0.08, tx1(slot), 2.72 + HALF, top=True)
        d.mcon(c(slot), 2.72)

    # clock inverter output clkb: c0 strap, met1 to X's bottom pad and to the lane at Y
    d.li(x0("c0"), N_LICON_HIGH[0] - 0.08, x1("c0"), P_LICON[1] + 0.08)
    d.landing(c("c0"), N_MCON_HIGH)
    d.li(c("g3") - HALF, ROW1[0] - 0.08, c("g3") + HALF, ROW1[1] + 0.08)
    d.landing(c("g3"), sum(ROW1) / 2)
    d.met1(c("c0"), CLKB_MET1 - 0.07, c("g4") + 0.07, CLKB_MET1 + 0.07)
    d.met1(c("g3") - 0.07, CLKB_MET1, c("g3") + 0.07, sum(ROW1) / 2)
    d.met1(c("g4") - 0.07, CLKB_MET1, c("g4") + 0.07, sum(LANE_MCON) / 2)

    # the clkb lane over Y: bottom gap, middle pad, top gap
    d.li(c("g4") - HALF, LANE_MCON[0], c("g4") + HALF, mirror(ROW3[0]))
    d.landing(c("g4"), sum(LANE_MCON) / 2)
    d.landing(c("g4"), sum(ROW3) / 2, top=True)
    d.li(c("g3") - HALF, ROW1[0] - 0.08, c("g3") + HALF, ROW1[1] + 0.08, top=True)
    d.landing(c("g3"), sum(ROW1) / 2, top=True)
    d.met1(c("g3") - 0.07, sum(ROW3) / 2 - 0.07, c("g4") + 0.07, sum(ROW3) / 2 + 0.07, top=True)
    d.met1(c("g3") - 0.07, sum(ROW1) / 2, c("g3") + 0.07, sum(ROW3) / 2, top=True)

    # clock input strip on the clock inverter's gate
    clock = (c("g1") - HALF, clk_licon[0] - 0.08, c("g1") + HALF, PIN_TOP)
    d.li(*clock)

    # D: from the slave's s1 strap down through the middle to the master input's pad, or a pad for met1
    d.li(c("g2") + 0.06 - HALF - 0.08, ROW3[0], c("g2") + 0.06 + HALF + 0.08, ROW3[1])
    data_landing = None
    if data == "toggle":
        lane = snap(c("g2") + 0.25)
        d.li(lane - HALF, ROW3[0], lane + HALF, D_ROW[1])
        d.li(lane - HALF, D_ROW[0], x1("c2"), D_ROW[1])
        s1_bottom = D_ROW[0]
    else:
        data_landing = (snap(c("g2") + 0.06), DATA_MCON)
        d.landing(*data_landing)
        s1_bottom = mirror(P_LICON[1] + 0.08)

    # m1: c2 strap to the NAND input along row 1
    d.li(x0("c2"), N_LICON[0] - 0.08, x1("c2"), P_LICON[1] + 0.08)
    d.li(x0("c2"), ROW1[0], c("g6") + HALF + 0.08, ROW1[1])

    # m2 to the keeper input's pad: NAND output c35 and c4 by met1 over the p diffusion, or a li1 bar past g7
    d.li(x0("c35"), P_LICON[0] - 0.08, x1("c35"), P_LICON[1] + 0.08)
    if channel:
        bar = (ROW3[0] - 0.08, ROW3[1] + 0.08)
        d.li(c("g5") - HALF, bar[0], x1("c4"), bar[1])
        d.li(x0("c35"), bar[0], x1("c35"), P_LICON[1] + 0.08)
        d.li(x0("c4"), N_LICON_HIGH[0] - 0.08, x1("c4"), bar[1])
    else:
        d.li(c("g5") - HALF, ROW3[0] - 0.08, c("g5") + HALF, ROW3[1] + 0.08)
        d.landing(c("g5"), sum(ROW3) / 2)
        d.landing(c("c35"), M2_MET1)
        d.li(x0("c4"), N_LICON_HIGH[0] - 0.08, x1("c4"), N_LICON_HIGH[1] + 0.08)
        d.landing(c("c4"), N_MCON_HIGH)
        d.met1(c("g5") - 0.07, M2_MET1 - 0.07, c("c4") + 0.07, M2_MET1 + 0.07)
        d.met1(c("g5") - 0.07, sum(ROW3) / 2, c("g5") + 0.07, M2_MET1)
        d.met1(c("c4") - 0.07, N_MCON_HIGH, c("c4") + 0.07, M2_MET1)

    # RESET_B: a pad on row 3 reaching left so that a via clears the m2 met1, or a poly stub through the middle
    # to a pad past c4
    if channel:
        pad_x = snap(x1("c4") + rule("li.3") + HALF)
        d.rect(LAYER.POLY, d.x("g7"), MIDDLE_LICON[0] - 0.08, pad_x + HALF + 0.05, MIDDLE_LICON[1] + 0.08)
        d.poly_pad(pad_x, *MIDDLE_LICON)
        reset = (pad_x - HALF, MIDDLE_LICON[0] - 0.08, pad_x + HALF, MIDDLE_LICON[1] + 0.08)
    else:
        d.poly_pad(c("g7"), *ROW3)
        reset = (snap(3.22 - HALF), ROW3[0] - 0.03, c("g7") + HALF + 0.08, ROW3[1] + 0.03)
    d.li(*reset)

    # top: s1 strap from the middle to the n drain, row 1 to the NAND input
    d.li(x0("c2"), s1_bottom, x1("c2"), mirror(N_LICON[0] - 0.08))
    d.li(x0("c2"), mirror(ROW1[1]), tc("g6") + HALF + 0.08, mirror(ROW1[0]))

    # top: s2 from the NAND output by met1 to the keeper's pad, and to the n drain by met1 or by a li1 bar past g7
    d.li(s2_pad - HALF, bridge_licon[0] - 0.08, s2_pad + HALF, bridge_licon[1] + 0.08, top=True)
    d.landing(s2_pad, sum(bridge_licon) / 2, top=True)
    d.li(tx("c35"), P_LICON[0] - 0.08, tx1("c35"), P_LICON[1] + 0.08, top=True)
    d.landing(tc("c35"), M2_MET1, top=True)
    if channel:
        d.li(x0("c35"), TOP_BAR[0], x1("c4"), TOP_BAR[1], top=True)
        d.li(x0("c35"), TOP_BAR[0], x1("c35"), P_LICON[1] + 0.08, top=True)
        d.li(x0("c4"), N_LICON_HIGH[0] - 0.08, x1("c4"), TOP_BAR[1], top=True)
        s2_end = c("c35")
    else:
        d.li(tx("c4"), N_LICON_HIGH[0] - 0.08, tx1("c4"), N_LICON_HIGH[1] + 0.08, top=True)
        d.landing(tc("c4"), N_MCON_HIGH, top=True)
        d.met1(tc("c4") - 0.07, N_MCON_HIGH, tc("c4") + 0.07, M2_MET1, top=True)
        s2_end = tc("c4")
    s2_met1 = (s2_pad - 0.07, M2_MET1 - 0.07, s2_end + 0.07, M2_MET1 + 0.07)
    d.met1(*s2_met1, top=True)
    d.met1(s2_pad - 0.07, sum(bridge_licon) / 2, s2_pad + 0.07, M2_MET1, top=True)

    # top: the inverter's drain and, for a free inverter, a strip on its gate
    top_drain = top_input = None
    if top_gate:
        top_drain = (x0("c0"), N_LICON[0] - 0.08, x1("c0"), P_LICON[1] + 0.08)
        d.li(*top_drain, top=True)
    if top_gate == "inverter":
        top_input = (c("g1") - HALF, in_licon[0] - 0.08, c("g1") + HALF, PIN_TOP)
        d.li(*top_input, top=True)
    return FlopShapes(clock, data_landing, reset, upper(s2_met1), upper(top_drain), upper(top_input), top_right)


def upper(shape):
    """A bottom-half rectangle's mirror in the top half."""
    if shape is None:
        return None
    x0, y0, x1, y1 = shape
    return x0, mirror(y1), x1, mirror(y0)
