"""Divide-by-2 cell: a master-slave flip-flop of clocked inverters with reset"""

from mesa_audit.tech import LAYER, rule

from .mos import LICON, mcon
from .template import NWELL_BAND, Cell, frame, mirror, snap

# Sizes from the schematic sweep in doc/studies.rst; cells/spice carries the same values.
SIZES = {"mesa_clk__div2_1": {"wn_clk": 0.42, "wp_clk": 0.42, "wp_ti3": 0.49, "wn_nand": 0.42, "wn_out": 0.42,
                             "wp_out": 0.64}}
WIDE_TI3 = 0.505  # widest slave input pfet that keeps the top jog clear of its gate's end

ENDCAP = rule("poly.8")
DIFF_ENCLOSURE = rule("licon.5a")
HALF = LICON / 2

# Column plan, left to right, shared by both halves. Contact slots hold diffusion contacts and gate slots hold
# poly; the gaps before each slot are chosen so that pads, lanes and straps keep their spacing.
#   bottom (master)                       top (slave)
#   c0  clkb drain                        Q drain
#   g1  CLK, clock inverter               s2, output inverter
#   c1  VGND / VPWR                       VGND / VPWR
#   g2  D (= s1), master input            s2, slave keeper input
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


def columns():
    """The left edge of every slot, keyed by name."""
    x = DIFF_LEFT + DIFF_ENCLOSURE
    edges = {}
    width = {"c": LICON, "g": 0.15}
    for name, gap in PLAN:
        x = snap(x + gap)
        edges[name] = x
        x = snap(x + width[name[0]])
    return edges, snap(x + DIFF_ENCLOSURE)


class Drawing:
    """Shapes of one cell in um, with the top half drawn by mirroring bottom-half heights."""

    def __init__(self, cell: Cell, edges: dict):
        self.cell = cell
        self.edges = edges
        self.npc = []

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
        self.cell.rect(layer, x0, y0, x1, y1)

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
        box = (x_centre - HALF - 0.1, y0 - 0.1, x_centre + HALF + 0.1, y1 + 0.1)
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
        y = mirror(y_centre) if top else y_centre
        mcon(self.cell, x_centre, y)

    def landing(self, x_centre, y_centre, top=False):
        """met1 around an mcon: 0.06 along x, 0.03 along y."""
        self.mcon(x_centre, y_centre, top)
        self.rect(LAYER.MET1, x_centre - HALF - 0.06, y_centre - HALF - 0.03, x_centre + HALF + 0.06,
                  y_centre + HALF + 0.03, top)

    def met1(self, x0, y0, x1, y1, top=False):
        self.rect(LAYER.MET1, x0, y0, x1, y1, top)


def div2(name: str = "mesa_clk__div2_1", size: dict | None = None):
    size = size or SIZES[name]
    cell = frame(name, columns=9)
    edges, right = columns()
    if right > cell.width - DIFF_LEFT:
        raise ValueError(f"{name}: the diffusion ends at {right}, too near the cell's side")
    d = Drawing(cell, edges)
    c = d.centre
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
    top_p_inner = snap(P_TOP - size["wp_out"])            # the output pfet's edge, in bottom-half terms
    bridge_licon = (snap(top_p_inner - rule("licon.9") - LICON), snap(top_p_inner - rule("licon.9")))
    if bridge_licon[0] < N_STRIP[0] + size["wn_out"] + rule("licon.14"):
        raise ValueError(f"{name}: no room for the s2 contact between the output inverter's diffusions")

    # diffusions: one N and one P strip in each half, wider where the sizes ask for it
    for top in (False, True):
        d.rect(LAYER.DIFF, DIFF_LEFT, N_STRIP[0], right, N_STRIP[1], top)
        d.rect(LAYER.DIFF, DIFF_LEFT, p_bottom, right, P_TOP, top)
    # Wider inverter devices keep poly.7 past their gate and poly.4 before the next one.
    step = snap(d.x("g1") + 0.15 + rule("poly.7"))
    if step > d.x("g2") - rule("poly.4"):
        raise ValueError(f"{name}: no room for the inverters' wider diffusion before g2")
    d.rect(LAYER.DIFF, DIFF_LEFT, N_STRIP[0], step, snap(N_STRIP[0] + size["wn_clk"]))
    d.rect(LAYER.DIFF, DIFF_LEFT, snap(P_TOP - size["wp_clk"]), step, P_TOP)
    d.rect(LAYER.DIFF, DIFF_LEFT, N_STRIP[0], step, snap(N_STRIP[0] + size["wn_out"]), top=True)
    d.rect(LAYER.DIFF, DIFF_LEFT, top_p_inner, step, P_TOP, top=True)
    d.rect(LAYER.DIFF, c("c2"), snap(P_TOP - size["wp_ti3"]), c("c3"), P_TOP, top=True)

    # gates of both halves
    n_end, p_end = snap(N_STRIP[0] - ENDCAP), snap(p_bottom - ENDCAP)
    far = mirror(n_end)
    d.gate("g1", n_end, CLK_JOG[1])                       # clock inverter, up to the CLK jog
    d.gate("g1", n_end, CUT_END, top=True)                # output inverter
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
    d.gate("g6", n_end, CUT_END, top=True)                # s1
    d.gate("g7", n_end, far)                              # RESET_B, whole height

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
    d.poly_pad(c("g6"), *ROW1, top=True)                  # s1
    d.poly_pad(c("g7"), *ROW3)                            # RESET_B
    d.rect(LAYER.POLY, d.x("g1"), bridge_licon[0] - 0.08, d.x("g2") + 0.15, bridge_licon[1] + 0.08, top=True)
    d.poly_pad(c("c1"), *bridge_licon, top=True)          # s2 to both top gates

    # diffusion contacts
    for slot, rows in {"c0": (N_LICON_HIGH, P_LICON), "c1": (N_LICON, P_LICON), "c2": (N_LICON, P_LICON),
                       "c3": (N_LICON, P_LICON), "c35": (None, P_LICON), "c4": (N_LICON_HIGH, P_LICON)}.items():
        for top in (False, True):
            n_row, p_row = rows
            if top and slot == "c0":
                n_row = N_LICON
            if n_row:
                d.licon(c(slot), *n_row, top)
            if p_row:
                d.licon(c(slot), *p_row, top)

    x0, x1 = d.x, d.right

    # supplies: n sources down to the VGND rails, p sources through the middle to the VPWR rail
    for slot in ("c1", "c3"):
        for top in (False, True):
            d.li(x0(slot), 0.0, x1(slot), N_LICON[1] + 0.08, top)
    for slot in ("c1", "c3", "c4"):
        d.li(x0(slot), P_LICON[0] - 0.08, x1(slot), mirror(P_LICON[0] - 0.08))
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

    # CLK pin on the clock inverter's gate
    clk_pin = (c("g1") - HALF, clk_licon[0] - 0.08, c("g1") + HALF, 1.615)
    d.li(*clk_pin)
    cell.pin("CLK", "li1", *clk_pin)

    # D: from the slave's s1 strap down through the middle to the master input's pad
    lane = snap(c("g2") + 0.25)
    d.li(c("g2") + 0.06 - HALF - 0.08, ROW3[0], c("g2") + 0.06 + HALF + 0.08, ROW3[1])
    d.li(lane - HALF, ROW3[0], lane + HALF, D_ROW[1])
    d.li(lane - HALF, D_ROW[0], x1("c2"), D_ROW[1])

    # m1: c2 strap to the NAND input along row 1
    d.li(x0("c2"), N_LICON[0] - 0.08, x1("c2"), P_LICON[1] + 0.08)
    d.li(x0("c2"), ROW1[0], c("g6") + HALF + 0.08, ROW1[1])

    # m2: NAND output c35 and c4 by met1 over the p diffusion, down to the keeper input's pad
    d.li(c("g5") - HALF, ROW3[0] - 0.08, c("g5") + HALF, ROW3[1] + 0.08)
    d.landing(c("g5"), sum(ROW3) / 2)
    d.li(x0("c35"), P_LICON[0] - 0.08, x1("c35"), P_LICON[1] + 0.08)
    d.landing(c("c35"), M2_MET1)
    d.li(x0("c4"), N_LICON_HIGH[0] - 0.08, x1("c4"), N_LICON_HIGH[1] + 0.08)
    d.landing(c("c4"), N_MCON_HIGH)
    d.met1(c("g5") - 0.07, M2_MET1 - 0.07, c("c4") + 0.07, M2_MET1 + 0.07)
    d.met1(c("g5") - 0.07, sum(ROW3) / 2, c("g5") + 0.07, M2_MET1)
    d.met1(c("c4") - 0.07, N_MCON_HIGH, c("c4") + 0.07, M2_MET1)

    # RESET_B pin, reaching left from its pad so that a via clears the m2 met1
    rb_pin = (snap(3.22 - HALF), ROW3[0] - 0.03, c("g7") + HALF + 0.08, ROW3[1] + 0.03)
    d.li(*rb_pin)
    cell.pin("RESET_B", "li1", *rb_pin)

    # top: s1 strap from the middle to the n drain, row 1 to the NAND input
    d.li(x0("c2"), D_ROW[0], x1("c2"), mirror(N_LICON[0] - 0.08))
    d.li(x0("c2"), mirror(ROW1[1]), c("g6") + HALF + 0.08, mirror(ROW1[0]))

    # top: s2 from the NAND output by met1 to the inverters' bridge
    d.li(c("c1") - HALF, bridge_licon[0] - 0.08, c("c1") + HALF, bridge_licon[1] + 0.08, top=True)
    d.landing(c("c1"), sum(bridge_licon) / 2, top=True)
    d.li(x0("c35"), P_LICON[0] - 0.08, x1("c35"), P_LICON[1] + 0.08, top=True)
    d.landing(c("c35"), M2_MET1, top=True)
    d.li(x0("c4"), N_LICON_HIGH[0] - 0.08, x1("c4"), N_LICON_HIGH[1] + 0.08, top=True)
    d.landing(c("c4"), N_MCON_HIGH, top=True)
    d.met1(c("c1") - 0.07, M2_MET1 - 0.07, c("c4") + 0.07, M2_MET1 + 0.07, top=True)
    d.met1(c("c1") - 0.07, sum(bridge_licon) / 2, c("c1") + 0.07, M2_MET1, top=True)
    d.met1(c("c4") - 0.07, N_MCON_HIGH, c("c4") + 0.07, M2_MET1, top=True)

    # top: Q, the output inverter's drain
    q_pin = (x0("c0"), mirror(P_LICON[1] + 0.08), x1("c0"), mirror(N_LICON[0] - 0.08))
    d.li(*q_pin)
    cell.pin("Q", "li1", *q_pin)
    d.merge_npc()
    return cell
