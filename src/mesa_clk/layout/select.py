"""Select logic of the mux: held-select latch, its enable, the synchronisers' requests and the output gate"""

import math

from mesa_audit.tech import LAYER, kit_tracks, rule

from .flop import HALF, JOG, MIDDLE_LICON, N_LICON, N_LICON_HIGH, N_MCON_HIGH, P_LICON, P_TOP, ROW1, ROW3, Drawing
from .mos import LICON
from .template import mirror, snap

GATE = 0.15
ENDCAP = rule("poly.8")
N_BOTTOM = 0.235
PAD = (0.985, 1.155)          # gate contacts between the n and p diffusions
PAD_MCON = 1.07
LANE = (1.405, 1.575)         # li1 between the gate contacts and the p diffusion
MIDDLE = 2.72
BUS = (2.64, 2.79)            # en0b in poly through the middle, clear of both halves' gate ends
MIDDLE_PAD = (2.535, 2.705)   # a gate contact just above a bottom-half p diffusion
P_WIDE = ((1.665, 1.835), P_LICON)


class Row:
    """Contact and gate columns of one half, placed left to right by their gaps."""

    def __init__(self, d: Drawing, top: bool):
        self.d = d
        self.top = top
        self.at = {}
        self.x = None
        self.islands = []

    def start(self, left: float):
        self.left = snap(left)
        self.x = snap(left + 0.06)

    def contact(self, name: str, gap: float = 0.0):
        x0 = snap(self.x + gap)
        self.at[name] = snap(x0 + HALF)
        self.x = snap(x0 + LICON)
        return self.at[name]

    def gate(self, name: str, gap: float = 0.08):
        x0 = snap(self.x + gap)
        self.at[name] = snap(x0 + GATE / 2)
        self.x = snap(x0 + GATE)
        return self.at[name]

    def end(self, n_width=0.42, p_width=0.42):
        """Draw the island's n and p diffusion; returns its right edge."""
        right = snap(self.x + 0.06)
        self.d.rect(LAYER.DIFF, self.left, N_BOTTOM, right, N_BOTTOM + n_width, self.top)
        self.d.rect(LAYER.DIFF, self.left, snap(P_TOP - p_width), right, P_TOP, self.top)
        self.islands.append((self.left, right))
        return right

    # shapes in this half's own bottom-half heights
    def y(self, value):
        return mirror(value) if self.top else value

    def li(self, x0, y0, x1, y1):
        self.d.li(x0, y0, x1, y1, self.top)

    def met1(self, x0, y0, x1, y1):
        self.d.met1(x0, y0, x1, y1, self.top)

    def wire(self, x0, x1, y):
        """A met1 wire along y between two landing centres."""
        self.met1(min(x0, x1) - 0.07, y - 0.07, max(x0, x1) + 0.07, y + 0.07)

    def riser(self, x, y0, y1):
        """A met1 wire across heights at x."""
        self.met1(x - 0.07, min(y0, y1), x + 0.07, max(y0, y1))

    def landing(self, x, y):
        self.d.landing(x, y, self.top)

    def licon(self, name, rows):
        self.d.licon(self.at[name], *rows, self.top)

    def poly(self, x0, y0, x1, y1):
        self.d.rect(LAYER.POLY, x0, y0, x1, y1, self.top)

    def full_gate(self, name, low=None, high=None):
        x = self.at[name]
        self.poly(x - GATE / 2, N_BOTTOM - ENDCAP if low is None else low, x + GATE / 2,
                  P_TOP + ENDCAP if high is None else high)

    def pad(self, name, rows=PAD, x=None):
        """A gate contact joined to a gate, with li1 over it; returns the contact's centre."""
        gate = self.at[name]
        x = gate if x is None else snap(x)
        self.d.poly_pad(x, *rows, self.top)
        if x != gate:
            self.poly(min(x, gate), rows[0] - 0.08, max(x, gate), rows[1] + 0.08)
        self.li(x - HALF, rows[0] - 0.08, x + HALF, rows[1] + 0.08)
        return x

    def supply_n(self, name, rows=N_LICON):
        """n source to the VGND rail."""
        x = self.at[name]
        self.licon(name, rows)
        self.li(x - HALF, 0.0, x + HALF, rows[1] + 0.08)

    def supply_p(self, name, licons=(P_LICON,), finger=False):
        """p source to the VPWR rail: by li1 through the middle, or by a met1 finger that leaves the middle free."""
        x = self.at[name]
        for rows in licons:
            self.licon(name, rows)
        if finger:
            self.li(x - HALF, min(r[0] for r in licons) - 0.08, x + HALF, max(r[1] for r in licons) + 0.08)
            self.landing(x, P_LICON[0] + HALF)
            self.met1(x - 0.07, P_LICON[0] + HALF, x + 0.07, MIDDLE)
            return
        self.li(x - HALF, min(r[0] for r in licons) - 0.08, x + HALF, MIDDLE + HALF)
        self.d.mcon(x, MIDDLE, self.top)

    def n_output(self, name, rows=N_LICON):
        x = self.at[name]
        self.licon(name, rows)
        self.li(x - HALF, rows[0] - 0.08, x + HALF, rows[1] + 0.08)

    def p_output(self, name, licons=(P_LICON,)):
        x = self.at[name]
        for rows in licons:
            self.licon(name, rows)
        self.li(x - HALF, min(r[0] for r in licons) - 0.08, x + HALF, max(r[1] for r in licons) + 0.08)


def nand2(row: Row, names: tuple, out_right: bool, gates: bool = True, fingers: tuple = ()):
    """Two-input NAND: gate contacts over the outer contacts, the output strap between the gates.

    names are (k0, gate a, k1, gate b, k2), already placed; the n output is at k2 if out_right, else k0.
    """
    k0, a, k1, b, k2 = names
    out, ground = (k2, k0) if out_right else (k0, k2)
    at = row.at
    row.supply_n(ground)
    row.supply_p(k0, finger=k0 in fingers)
    row.supply_p(k2, finger=k2 in fingers)
    row.n_output(out)
    row.p_output(k1)
    row.li(at[k1] - HALF, N_LICON[0] - 0.08, at[k1] + HALF, P_LICON[0])
    row.li(min(at[k1], at[out]) - HALF, N_LICON[0] - 0.08, max(at[k1], at[out]) + HALF, N_LICON[1] + 0.08)
    if gates:
        row.full_gate(a)
        row.full_gate(b)


# The latch's S gate from its hs gate: h_hs, h_keep, h_c1, h_in and h_s with their gaps
S_FROM_HS = 0.42 + 0.34 + 0.34 + 0.42


def track_shift(d: Drawing, x: float, towards: int = 1) -> float:
    """How far x must move in the drawing's own frame, towards its right (1) or left (-1), to lie on an li1 track."""
    track = kit_tracks()["li1"]
    where = d.at(x)
    # the drawing's frame runs right to left in the cell when it is flipped
    step = -towards if d.flip else towards
    index = (where - track.offset) / track.pitch
    index = math.ceil(round(index, 6)) if step > 0 else math.floor(round(index, 6))
    return snap(abs(track.offset + index * track.pitch - where) * towards)


def on_track(d: Drawing, x0: float, x1: float) -> bool:
    """Whether an li1 track crosses the span x0 to x1 of the drawing's own frame."""
    return abs(track_shift(d, min(x0, x1))) <= abs(x1 - x0) + 1e-9


def past_track(d: Drawing, x: float, towards: int, margin: float = 0.05) -> float:
    """The frame x that lies margin past the next li1 track from x, towards the frame's right (1) or left (-1)."""
    return snap(x + track_shift(d, x, towards) + towards * margin)


def top_row(d: Drawing, bottom: Row):
    """Top half: side 0's request NAND over the enable gate's hsb and en1b, the output OAI22 and side 1's NAND."""
    top = Row(d, True)
    at, under = top.at, bottom.at

    # d0b = !(hsb & en1b): whole-height gates shared with the enable gate below, n output on the left
    top.start(snap(under["g_hsb"] - 0.075 - 0.08 - LICON - 0.06))
    top.contact("d0_k0")
    top.gate("d0_hsb")
    top.contact("d0_k1", 0.08)
    top.gate("d0_en1b")
    top.contact("d0_k2", 0.08)
    d0_right = top.end()
    at["r_d0b"] = snap(at["d0_k0"] - 0.44)

    # X = !((a0b | en0b) & (a1b | en1b)): n parallel pairs, p series pairs
    top.start(snap(d0_right + rule("difftap.3") + 0.02))
    top.contact("k0")
    top.gate("a0b")
    top.contact("k1", 0.18)
    top.gate("en0b_x", 0.18)
    top.contact("k2", 0.08)
    top.gate("en1b_x", 0.08)
    top.contact("k3", 0.08)
    top.gate("a1b", 0.08)
    top.contact("k4", 0.08)
    top.end(n_width=0.52, p_width=0.79)
    at["r_en0b"] = snap(at["k4"] + 0.34)

    # d1b = !(en0b & hs), n output on the right; it sets the latch's place below, moved right as far as puts the
    # latch's S gate contact on an li1 track
    start = snap(at["r_en0b"] + 0.34 - 0.06 - HALF)
    hs_gate = start + 0.06 + LICON + 0.08 + GATE + 0.08 + LICON + 0.08 + GATE / 2
    top.start(snap(start + track_shift(d, hs_gate + S_FROM_HS)))
    top.contact("d1_k0")
    top.gate("d1_en0b")
    top.contact("d1_k1", 0.08)
    top.gate("d1_hs")
    top.contact("d1_k2", 0.08)
    top.end()
    at["r_d1b"] = snap(at["d1_k2"] + 0.34)

    # request NANDs
    nand2(top, ("d0_k0", "d0_hsb", "d0_k1", "d0_en1b", "d0_k2"), out_right=False, gates=False)
    nand2(top, ("d1_k0", "d1_en0b", "d1_k1", "d1_hs", "d1_k2"), out_right=True, fingers=("d1_k2",))
    # en1b's gate contact leans off the gate, clear of d0b's strap, to leave a0b room to come down beside it
    at["d0_pad"] = top.pad("d0_en1b", x=snap(at["d0_en1b"] + 0.1))

    # output gate: supplies, n node by met1 over the n contacts, X by li1
    top.supply_n("k3")
    for name in ("k0", "k4"):
        top.supply_p(name, P_WIDE)
    for name in ("k0", "k2", "k4"):
        top.n_output(name, N_LICON_HIGH)
        top.landing(at[name], N_MCON_HIGH)
    top.wire(at["k0"], at["k4"], N_MCON_HIGH)
    top.licon("k1", N_LICON)
    top.li(at["k1"] - HALF, N_LICON[0] - 0.08, at["k1"] + HALF, LANE[1])
    top.li(at["k1"] - HALF, LANE[0], at["k2"] + HALF, LANE[1])
    for rows in P_WIDE:
        top.licon("k2", rows)
    top.li(at["k2"] - HALF, LANE[0], at["k2"] + HALF, P_LICON[1] + 0.08)
    for name in ("a0b", "en0b_x", "en1b_x", "a1b"):
        top.full_gate(name)
    # a0b's gate contact leans over k0, so that X has met1 room on k1's strap for a router
    at["a0b_pad"] = top.pad("a0b", x=snap(at["a0b"] - 0.1))
    for name in ("en1b_x", "a1b"):
        top.pad(name)
    return top


LOW_LANE = (0.825, 0.995)     # li1 between the n contacts and gate contacts on row 3
PIN_MCON = 1.48               # gate contacts on row 3 are reached here, below the g row
ROWS = {"hsb": 0.495, "gb": 0.93, "hsb_low": 1.1, "hs": PIN_MCON, "g": 1.87}
RESET_ROW = 2.195
P_LEVEL = 2.09                # on the top half's p contacts: en0b and en1b arrive here from the stage 2 flip-flops
T1 = 1.675                    # top half, between the p contacts and the gate contacts
CHANNEL_TOP = 4.93            # a0b and a1b arrive here over the stage 2 flip-flops


def enable_gate(row: Row, left: float):
    """g = !(RESET_B & (hsb | en1b) & (hs | en0b)): n stack of two parallel pairs and RESET_B, gate contacts on
    row 3, g's p contacts joined to its n contact by a li1 lane under them."""
    at = row.at
    row.start(left)
    row.contact("g_c0")
    row.gate("g_hsb", 0.18)
    row.contact("g_c1", 0.08)
    row.gate("g_en1b", 0.08)
    row.contact("g_c2", 0.08)
    row.gate("g_reset", 0.08)
    row.contact("g_c3", 0.18)
    row.gate("g_en0b", 0.18)
    row.contact("g_c4", 0.08)
    row.gate("g_hs", 0.08)
    row.contact("g_c5", 0.08)
    right = row.end()

    # n side: n1 at c0 and c2, n2 at c3 and c5, joined by met1; VGND at c4; g at c1
    for name in ("g_c0", "g_c2", "g_c3", "g_c5"):
        row.n_output(name, N_LICON_HIGH)
        row.landing(at[name], N_MCON_HIGH)
    row.wire(at["g_c0"], at["g_c2"], N_MCON_HIGH)
    row.wire(at["g_c3"], at["g_c5"], N_MCON_HIGH)
    row.supply_n("g_c4")
    row.licon("g_c1", N_LICON)
    row.li(at["g_c1"] - HALF, N_LICON[0] - 0.08, at["g_c1"] + HALF, LOW_LANE[1])

    # p side: g at c0 and c3, VPWR at c2 and c5
    row.supply_p("g_c2")
    row.supply_p("g_c5")
    for name in ("g_c0", "g_c3"):
        row.licon(name, P_LICON)
        row.li(at[name] - HALF, LOW_LANE[0], at[name] + HALF, P_LICON[1] + 0.08)
    row.li(at["g_c0"] - HALF, LOW_LANE[0], at["g_c3"] + HALF, LOW_LANE[1])
    for name in ("g_hsb", "g_reset", "g_hs"):
        row.pad(name, ROW3)
    return right


def hs_inverter(row: Row, left: float):
    """hs = !hsb."""
    at = row.at
    row.start(left)
    row.contact("i_c0")
    row.gate("i_hsb", 0.08)
    row.contact("i_hs", 0.18)
    right = row.end()
    row.supply_n("i_c0")
    row.supply_p("i_c0")
    row.n_output("i_hs")
    row.p_output("i_hs")
    row.li(at["i_hs"] - HALF, N_LICON[0] - 0.08, at["i_hs"] + HALF, P_LICON[1] + 0.08)
    row.full_gate("i_hsb")
    row.pad("i_hsb", ROW1)
    return right


def latch(row: Row, left: float):
    """The held select, right to left: a latch of two clocked inverters around hsb, then gb = !g.

    The clocked gates stand side by side around hsb (keeper: n gb, p g; input: n g, p gb). A poly jog joins the
    input's p part to the keeper's n part (gb), and the keeper's p part (g) reaches a gate contact above its p
    diffusion, joined in li1 to the input's n part, as in the divider's flip-flop.
    """
    at = row.at
    row.start(left)
    row.contact("h_c2")
    row.gate("h_hs", 0.055)
    row.gate("h_keep", 0.27)        # n gb, p g
    row.contact("h_c1", 0.18)
    row.gate("h_in", 0.18)          # n g, p gb
    row.gate("h_s", 0.27)
    row.contact("h_c0", 0.055)
    row.gate("h_g", 0.055)
    row.contact("h_gb", 0.18)
    right = row.end()

    # supplies and outputs
    for name in ("h_c2", "h_c0"):
        row.supply_n(name)
        row.supply_p(name)
    for name in ("h_c1", "h_gb"):
        row.n_output(name, N_LICON_HIGH if name == "h_c1" else N_LICON)
        row.p_output(name)
        row.li(at[name] - HALF, N_LICON[0] - 0.08, at[name] + HALF, P_LICON[1] + 0.08)

    # clocked gates: n parts under the jog, p parts over it
    p_low = snap(P_TOP - 0.42 - ENDCAP)
    n_high = snap(N_BOTTOM - ENDCAP)
    keep, inp = at["h_keep"], at["h_in"]
    row.poly(inp - GATE / 2, n_high, inp + GATE / 2, ROW1[1] + 0.08)                 # input n: g
    row.poly(inp - GATE / 2, JOG[0], inp + GATE / 2, P_TOP + ENDCAP)                 # input p: gb
    row.poly(keep - GATE / 2, n_high, keep + GATE / 2, JOG[1])                       # keeper n: gb
    row.poly(keep - GATE / 2, snap(JOG[1] + rule("poly.2")), keep + GATE / 2, MIDDLE_PAD[1] + 0.08)  # keeper p: g
    row.poly(keep - GATE / 2, JOG[0], inp + GATE / 2, JOG[1])                        # gb jog
    row.pad("h_keep", ROW1)                                                          # gb
    row.d.poly_pad(keep, *MIDDLE_PAD, False)                                         # g
    row.pad("h_in", ROW1)                                                            # g
    row.li(keep - HALF, MIDDLE_PAD[0] - 0.08, inp + HALF, MIDDLE_PAD[1] + 0.08)
    row.li(inp - HALF, ROW1[0] - 0.08, inp + HALF, MIDDLE_PAD[1] + 0.08)
    for name in ("h_hs", "h_s", "h_g"):
        row.full_gate(name)
    row.pad("h_hs", ROW3)
    row.pad("h_s", ROW3)
    row.pad("h_g", ROW1)
    row.li(at["h_g"] - HALF, ROW1[0] - 0.08, at["h_g"] + HALF, ROW3[1] + 0.03)
    return right


def select_logic(d: Drawing, width: float):
    """The select logic between the two sides, width um wide; returns its rows."""
    bottom = Row(d, False)
    enable_right = enable_gate(bottom, 0.38)
    top = top_row(d, bottom)
    at, up = bottom.at, top.at

    # whole-height gates: hsb and en1b shared by the enable gate and d0b's NAND
    for name in ("g_hsb", "g_en1b"):
        bottom.poly(at[name] - GATE / 2, N_BOTTOM - ENDCAP, at[name] + GATE / 2, mirror(N_BOTTOM - ENDCAP))
    for name in ("g_reset", "g_en0b", "g_hs"):
        bottom.full_gate(name)

    # hs inverter, then the latch placed so that its hs gate runs up into d1b's NAND
    hs_inverter(bottom, snap(enable_right + rule("difftap.3")))
    left = snap(up["d1_hs"] - 0.075 - 0.055 - LICON - 0.06)
    latch_right = latch(bottom, left)
    if track_shift(d, at["h_s"]):
        raise ValueError(f"the latch's S gate at {d.at(at['h_s'])} um is off the li1 tracks")
    bottom.poly(up["d1_hs"] - GATE / 2, P_TOP, up["d1_hs"] + GATE / 2, mirror(P_TOP))

    # en0b: poly bus through the middle from the enable gate to both top gates, fed from met1 between the islands
    top.poly(up["en0b_x"] - GATE / 2, mirror(BUS[0]), up["en0b_x"] + GATE / 2, P_TOP + ENDCAP)
    top.poly(up["d1_en0b"] - GATE / 2, mirror(BUS[0]), up["d1_en0b"] + GATE / 2, P_TOP + ENDCAP)
    bottom.poly(at["g_en0b"] - GATE / 2, P_TOP, at["g_en0b"] + GATE / 2, BUS[1])
    bottom.poly(at["g_en0b"] - GATE / 2, BUS[0], up["d1_en0b"] + GATE / 2, BUS[1])
    feed = up["r_en0b"]
    d.poly_pad(feed, *MIDDLE_LICON)
    bottom.li(feed - HALF, MIDDLE_LICON[0] - 0.08, feed + HALF, mirror(P_LEVEL) + HALF)
    top.landing(feed, P_LEVEL)

    # d0b and d1b: from the n outputs along the top's n row, down to the bottom's request row at the edges
    at["r_d1b"] = snap(latch_right - 0.06 + 0.17 + HALF)
    for output, riser in (("d0_k0", "r_d0b"), ("d1_k2", "r_d1b")):
        x = at.get(riser, up.get(riser))
        top.li(min(x, up[output]) - HALF, N_LICON[0] - 0.08, max(x, up[output]) + HALF, N_LICON[1] + 0.08)
        bottom.li(x - HALF, ROWS["g"] - HALF - 0.03, x + HALF, mirror(N_LICON[0] - 0.08))
        bottom.landing(x, ROWS["g"])
    up["r_d1b"] = at["r_d1b"]
    at["r_d0b"] = up["r_d0b"]

    # g: from the enable gate's p contact along its row to the latch and the gb inverter
    bottom.landing(at["g_c3"], ROWS["g"])
    # narrow landing on the input's n part, to keep S's gate contact reachable beside it: 0.06 along x only
    # as tall as the mcon, and 0.03 above and below it
    d.mcon(at["h_in"], ROWS["g"])
    bottom.met1(at["h_in"] - HALF - 0.06, ROWS["g"] - HALF, at["h_in"] + HALF + 0.06, ROWS["g"] + HALF)
    bottom.met1(at["h_in"] - HALF - 0.03, ROWS["g"] - HALF - 0.03, at["h_in"] + HALF + 0.03, ROWS["g"] + HALF + 0.03)
    bottom.wire(at["g_c3"], at["h_g"], ROWS["g"])
    bottom.landing(at["h_g"], ROW3[1] - HALF + 0.03)
    bottom.met1(at["h_g"] - HALF - 0.06, ROW3[1] - HALF + 0.03, at["h_g"] + HALF + 0.06, ROWS["g"] + 0.07)

    # gb: from its inverter to the keeper's n part
    for x in (at["h_gb"], at["h_keep"]):
        bottom.landing(x, ROWS["gb"])
    bottom.wire(at["h_keep"], at["h_gb"], ROWS["gb"])

    # hs: from the inverter to the enable gate and the keeper, which runs up into d1b's NAND
    for x in (at["g_hs"], at["i_hs"], at["h_hs"]):
        bottom.landing(x, ROWS["hs"])
    bottom.wire(at["g_hs"], at["h_hs"], ROWS["hs"])

    # hsb: from the latch under the n row to the inverter, then over the enable gate to its hsb contact
    jog = snap(enable_right + 0.21)
    bottom.landing(at["h_c1"], ROWS["hsb"])
    bottom.wire(jog, at["h_c1"], ROWS["hsb"])
    bottom.landing(at["i_hsb"], ROW1[0] + HALF)
    bottom.riser(at["i_hsb"], ROWS["hsb"], ROW1[0] + HALF)
    bottom.riser(jog, ROWS["hsb"], ROWS["hsb_low"])
    bottom.wire(at["g_hsb"], jog, ROWS["hsb_low"])
    bottom.landing(at["g_hsb"], ROWS["hs"])
    bottom.riser(at["g_hsb"], ROWS["hsb_low"], ROWS["hs"])

    # RESET_B: its row over the bottom half, down to the enable gate's contact beside the g row
    bottom.landing(at["g_reset"], ROWS["hs"])
    reset_x = snap(at["g_reset"] - 0.125)
    bottom.riser(reset_x, ROWS["hs"], RESET_ROW)

    # signals from the sides: en0b and a0b from the left, en1b and a1b from the right
    top.wire(0.0, feed, P_LEVEL)
    a0b_drop = snap((up["d0_pad"] + up["k0"]) / 2)
    top.wire(0.0, a0b_drop, mirror(CHANNEL_TOP))
    top.riser(a0b_drop, mirror(CHANNEL_TOP), PAD_MCON)
    top.wire(a0b_drop, up["a0b_pad"], PAD_MCON)
    top.landing(up["a0b_pad"], PAD_MCON)
    a1b_drop = snap(up["k4"] + HALF + 0.06 + rule("m1.2") + 0.07 + 0.07)
    top.wire(a1b_drop, width, mirror(CHANNEL_TOP))
    top.riser(a1b_drop, mirror(CHANNEL_TOP), PAD_MCON)
    top.wire(up["a1b"], a1b_drop, PAD_MCON)
    top.landing(up["a1b"], PAD_MCON)
    en1b_jog = snap(width - 0.3)
    top.wire(en1b_jog, width, P_LEVEL)
    top.riser(en1b_jog, P_LEVEL, T1)
    top.wire(up["d0_pad"], en1b_jog, T1)
    for x in (up["d0_pad"], up["en1b_x"]):
        top.riser(x, T1, PAD_MCON)
        top.landing(x, PAD_MCON)

    # pins: X on the output gate's lane, RESET_B and S on their gate contacts
    d.pin("X", "li1", up["k1"] - HALF, N_LICON[0] - 0.08, up["k1"] + HALF, LANE[1], top=True)
    for name, gate in (("RESET_B", "g_reset"), ("S", "h_s")):
        d.pin(name, "li1", at[gate] - HALF, ROW3[0] - 0.08, at[gate] + HALF, ROW3[1] + 0.08)

    # requests leave on the channel row at both edges; RESET_B crosses the whole bottom half
    bottom.wire(0.0, at["r_d0b"], ROWS["g"])
    bottom.wire(at["r_d1b"], width, ROWS["g"])
    bottom.wire(0.0, width, RESET_ROW)
    return bottom, top
