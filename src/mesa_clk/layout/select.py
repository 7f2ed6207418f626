"""Select logic of the mux: held-select latch, its enable, the synchronisers' requests and reset, and the output gate"""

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

    def end(self, n_width=0.42, p_width=0.42, p_spans=None):
        """Draw the island's n diffusion and its p diffusion, over the whole island or over the (x0, x1) spans
        given; returns its right edge."""
        right = snap(self.x + 0.06)
        self.d.rect(LAYER.DIFF, self.left, N_BOTTOM, right, N_BOTTOM + n_width, self.top)
        for x0, x1 in [(self.left, right)] if p_spans is None else p_spans:
            self.d.rect(LAYER.DIFF, x0, snap(P_TOP - p_width), x1, P_TOP, self.top)
        self.islands.append((self.left, right))
        return right

    def edge(self, name, side):
        """The diffusion edge beside a contact: its left (-1) or right (1) end as the last or first one of a span."""
        return snap(self.at[name] + side * (HALF + 0.06))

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



LOW_LANE = (0.825, 0.995)     # li1 between the n contacts and gate contacts on row 3
PIN_MCON = 1.48               # gate contacts on row 3 are reached here
# met1 rows of the bottom half: g leaves the enable gate under its gate contacts, and the requests leave at the
# edges on the row that meets the sides' request wires
ROWS = {"gb": 0.495, "g": 0.82, "hsb": 1.15, "hs": PIN_MCON, "request": 1.87}
READY_ROW = 2.195             # ready, across the whole bottom half to both sides' channel rows
READYB_JOG = (1.895, 2.065)   # readyb in li1 above the set nfets' gate contacts and below ready's landing
P_LEVEL = 2.09                # on the top half's p contacts: en0b and en1b arrive here from the stage 2 flip-flops
T1 = 1.675                    # top half, between the p contacts and the gate contacts
CHANNEL_TOP = 4.93            # a0b and a1b arrive here over the stage 2 flip-flops


def enable_gate(row: Row, left: float):
    """g = !(RESET_B & (hsb | en1b) & (hs | en0b)): n stack of two parallel pairs and RESET_B, gate contacts on
    row 3, g's p contacts joined to its n contact by a li1 lane under them.

    All five gates run up into the top half: hsb and en1b into d0b's NAND, en0b and hs into d1b's, and RESET_B to
    its second contact between the two NANDs. RESET_B stands clear of d0b's diffusion, and c4 leaves room for en0b's
    feed between d1b's contacts.
    """
    at = row.at
    row.start(left)
    row.contact("g_c0")
    row.gate("g_hsb", 0.18)
    row.contact("g_c1", 0.08)
    row.gate("g_en1b", 0.08)
    row.contact("g_c2", 0.08)
    row.gate("g_reset", 0.135)
    row.contact("g_c3", 0.18)
    row.gate("g_en0b", 0.18)
    row.contact("g_c4", 0.18)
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


def select_slots(row: Row, left: float):
    """Columns of one island, left to right: the nfets that set ready, hs = !hsb, and the held select.

    readyb reaches hsb through gb and an hs gate, and hs through gb and an hsb gate, so it is pulled low only once
    the latch has closed and hs and hsb stand a threshold apart. The hs inverter shares its source with the latch.
    """
    row.start(left)
    row.contact("s_c")            # hsb
    row.gate("s_hs", 0.28)
    row.gate("s_gb1", 0.27)
    row.contact("s_ready", 0.18)  # readyb
    row.gate("s_gb0", 0.18)
    row.gate("s_hsb", 0.27)
    row.contact("i_hs", 0.28)     # hs, the set nfets' source and the inverter's output
    row.gate("i_hsb", 0.28)
    row.contact("h_c2", 0.08)     # VGND and VPWR
    row.gate("h_hs", 0.055)
    row.gate("h_keep", 0.27)      # n gb, p g
    row.contact("h_c1", 0.18)
    row.gate("h_in", 0.18)        # n g, p gb
    row.gate("h_s", 0.27)
    row.contact("h_c0", 0.055)
    row.gate("h_g", 0.055)
    row.contact("h_gb", 0.18)


def select_island(row: Row, left: float):
    """The set nfets, the hs inverter and the held select on one diffusion; returns its right edge.

    Gate contacts of the set nfets reached from the hsb and hs rows sit on row 1 with li1 up to them, those of gb
    on row 3 with li1 down to the gb row. A 0.28 um gap keeps each hsb landing clear of the hs landing beside it.
    The held select is a latch of two clocked inverters around hsb, then gb = !g. Its clocked gates stand side by
    side around hsb (keeper: n gb, p g; input: n g, p gb). A poly jog joins the input's p part to the keeper's n
    part (gb), and the keeper's p part (g) reaches a gate contact above its p diffusion, joined in li1 to the
    input's n part, as in the divider's flip-flop.
    """
    at = row.at
    select_slots(row, left)
    right = row.end(p_spans=[(row.edge("i_hs", -1), snap(row.x + 0.06))])

    # set nfets: n only, gate contacts on rows 1 and 3 in turn so that no contact faces its neighbour's gate
    n_high = snap(N_BOTTOM - ENDCAP)
    rows = {"s_hs": ROW1, "s_gb1": ROW3, "s_gb0": ROW3, "s_hsb": ROW1}
    for name, pad_rows in rows.items():
        row.poly(at[name] - GATE / 2, n_high, at[name] + GATE / 2, pad_rows[1] + 0.08)
        row.pad(name, pad_rows)
    row.li(at["s_hs"] - HALF, ROW1[1], at["s_hs"] + HALF, ROWS["hs"] + HALF + 0.03)
    row.li(at["s_hsb"] - HALF, ROW1[1], at["s_hsb"] + HALF, ROWS["hsb"] + HALF + 0.03)
    for name in ("s_gb1", "s_gb0"):
        row.li(at[name] - HALF, ROWS["gb"] - HALF - 0.03, at[name] + HALF, ROW3[0])
    for name in ("s_c", "s_ready"):
        row.n_output(name)
    row.li(at["s_c"] - HALF, N_LICON[0] - 0.08, at["s_c"] + HALF, ROWS["hsb"] + HALF + 0.03)

    # hs inverter
    row.n_output("i_hs")
    row.p_output("i_hs")
    row.li(at["i_hs"] - HALF, N_LICON[0] - 0.08, at["i_hs"] + HALF, P_LICON[1] + 0.08)
    row.full_gate("i_hsb")
    row.pad("i_hsb", ROW1)
    row.li(at["i_hsb"] - HALF, ROW1[1], at["i_hsb"] + HALF, ROWS["hsb"] + HALF + 0.03)

    # latch: supplies and outputs
    for name in ("h_c2", "h_c0"):
        row.supply_n(name)
        row.supply_p(name)
    for name in ("h_c1", "h_gb"):
        row.n_output(name, N_LICON_HIGH if name == "h_c1" else N_LICON)
        row.p_output(name)
        row.li(at[name] - HALF, N_LICON[0] - 0.08, at[name] + HALF, P_LICON[1] + 0.08)

    # clocked gates: n parts under the jog, p parts over it
    keep, inp = at["h_keep"], at["h_in"]
    row.poly(inp - GATE / 2, n_high, inp + GATE / 2, ROW1[1] + 0.08)                 # input n: g
    row.poly(inp - GATE / 2, JOG[0], inp + GATE / 2, P_TOP + ENDCAP)                 # input p: gb
    row.poly(keep - GATE / 2, n_high, keep + GATE / 2, JOG[1])                       # keeper n: gb
    row.poly(keep - GATE / 2, snap(JOG[1] + rule("poly.2")), keep + GATE / 2, MIDDLE_PAD[1] + 0.08)  # keeper p: g
    row.poly(keep - GATE / 2, JOG[0], inp + GATE / 2, JOG[1])                        # gb jog
    row.pad("h_keep", ROW1)                                                          # gb
    row.li(keep - HALF, ROWS["gb"] - HALF - 0.03, keep + HALF, ROW1[0])              # down to the gb row
    row.d.poly_pad(keep, *MIDDLE_PAD, False)                                         # g
    row.pad("h_in", ROW1)                                                            # g
    row.li(keep - HALF, MIDDLE_PAD[0] - 0.08, inp + HALF, MIDDLE_PAD[1] + 0.08)
    row.li(inp - HALF, ROW1[0] - 0.08, inp + HALF, MIDDLE_PAD[1] + 0.08)
    for name in ("h_hs", "h_s", "h_g"):
        row.full_gate(name)
    row.pad("h_hs", ROW3)
    row.pad("h_s", ROW3)
    row.pad("h_g", ROW1)
    # g on row 1 from the input's n part over S's gate to the gb inverter's gate, with the g row's landing on it
    row.li(inp - HALF, ROW1[0] - 0.08, at["h_g"] + HALF, ROW1[1] + 0.08)
    g_x = snap((inp + at["h_s"]) / 2 + 0.05)
    row.li(g_x - HALF, ROWS["g"] - HALF - 0.03, g_x + HALF, ROW1[0])
    at["g_land"] = g_x
    return right


def top_left(d: Drawing, bottom: Row) -> Row:
    """Top half over the enable gate: d0b = !(hsb & en1b) and d1b = !(en0b & hs), sharing its whole-height gates.

    d0b's n output is on the left, d1b's on the right. d1b's contacts stand 0.18 um from en0b, so that en0b's feed
    fits between them below.
    """
    top = Row(d, True)
    at, under = top.at, bottom.at
    top.start(snap(under["g_hsb"] - GATE / 2 - 0.08 - LICON - 0.06))
    top.contact("d0_k0")
    top.gate("d0_hsb", 0.08)
    top.contact("d0_k1", 0.08)
    top.gate("d0_en1b", 0.08)
    top.contact("d0_k2", 0.08)
    d0_right = top.end()
    top.start(snap(under["g_en0b"] - GATE / 2 - 0.18 - LICON - 0.06))
    top.contact("d1_k0")
    top.gate("d1_en0b", 0.18)
    top.contact("d1_k1", 0.18)
    top.gate("d1_hs", 0.08)
    top.contact("d1_k2", 0.08)
    top.end()
    for mine, theirs in (("d0_hsb", "g_hsb"), ("d0_en1b", "g_en1b"), ("d1_en0b", "g_en0b"), ("d1_hs", "g_hs")):
        if at[mine] != under[theirs]:
            raise ValueError(f"{mine} at {d.at(at[mine])} um is off the enable gate's {theirs}")
    reset = under["g_reset"]
    if min(snap(reset - GATE / 2 - d0_right), snap(top.edge("d1_k0", -1) - reset - GATE / 2)) < rule("poly.4"):
        raise ValueError(f"RESET_B's gate at {d.at(reset)} um comes too near d0b's or d1b's diffusion")

    nand2(top, ("d0_k0", "d0_hsb", "d0_k1", "d0_en1b", "d0_k2"), out_right=False, gates=False)
    nand2(top, ("d1_k0", "d1_en0b", "d1_k1", "d1_hs", "d1_k2"), out_right=True, gates=False)
    # en1b's gate contact leans off the gate, clear of d0b's strap
    at["d0_pad"] = top.pad("d0_en1b", x=snap(at["d0_en1b"] + 0.1))
    # RESET_B's contact between the NANDs, on row 3 with li1 up to the gate contact row's landing
    d.poly_pad(reset, *ROW3, True)
    top.li(reset - HALF, PAD_MCON - HALF - 0.03, reset + HALF, ROW3[1] + 0.08)
    at["t_reset"] = reset
    return top


def ready_core(top: Row, left: float):
    """readyb = !(ready & RESET_B | set) without its set nfets, and ready = !readyb, as two islands.

    Hold, left to right: VGND and VPWR, RESET_B over both diffusions, then n_r with readyb's p contact, ready over
    the n diffusion only, and readyb's n contact. RESET_B and ready reach their gate contacts by met1 on the gate
    contact row; readyb runs from its n contact to the inverter's gate in li1 on the same row, past ready's contact.
    Inverter: VGND and VPWR, readyb, ready. Returns the inverter's right edge.
    """
    at = top.at
    top.start(left)
    top.contact("r_c2")
    top.gate("r_reset", 0.08)
    top.contact("r_n", 0.08)
    top.gate("r_ready", 0.08)
    top.contact("r_b", 0.18)
    hold_right = top.end(p_spans=[(top.left, top.edge("r_n", 1))])
    top.start(snap(hold_right + rule("difftap.3")))
    top.contact("r_s")
    top.gate("r_inv", 0.08)
    top.contact("r_y", 0.08)
    right = top.end(n_width=0.52, p_width=0.79)

    # hold: supplies, readyb's p contact joined to its n contact along the p contacts' row
    top.supply_n("r_c2")
    top.supply_p("r_c2")
    top.licon("r_n", P_LICON)
    top.li(at["r_n"] - HALF, P_LICON[0] - 0.08, at["r_b"] + HALF, P_LICON[1] + 0.08)
    top.licon("r_b", N_LICON)
    top.li(at["r_b"] - HALF, N_LICON[0] - 0.08, at["r_b"] + HALF, P_LICON[1] + 0.08)
    top.full_gate("r_reset")
    top.poly(at["r_ready"] - GATE / 2, snap(N_BOTTOM - ENDCAP), at["r_ready"] + GATE / 2, PAD[1] + 0.08)
    for name in ("r_reset", "r_ready"):
        top.pad(name, PAD)
        top.landing(at[name], PAD_MCON)

    # inverter: n 0.52 um and p 0.79 um wide, its gate contact leaning off the output's strap
    top.supply_n("r_s")
    top.supply_p("r_s", P_WIDE)
    top.n_output("r_y")
    for rows in P_WIDE:
        top.licon("r_y", rows)
    top.li(at["r_y"] - HALF, N_LICON[0] - 0.08, at["r_y"] + HALF, P_LICON[1] + 0.08)
    top.full_gate("r_inv")
    at["r_inv_pad"] = top.pad("r_inv", PAD, x=snap(at["r_inv"] - 0.1))
    top.li(at["r_b"] - HALF, PAD[0] - 0.08, at["r_inv_pad"] + HALF, PAD[1] + 0.08)
    narrow_landing(top, at["r_y"], PAD_MCON)
    return right


def output_gate(top: Row, left: float):
    """X = !((a0b | en0b) & (a1b | en1b)): n parallel pairs, p series pairs; returns its right edge."""
    at = top.at
    top.start(left)
    top.contact("k0")
    top.gate("a0b")
    top.contact("k1", 0.18)
    top.gate("en0b_x", 0.18)
    top.contact("k2", 0.08)
    top.gate("en1b_x", 0.08)
    top.contact("k3", 0.08)
    top.gate("a1b", 0.08)
    top.contact("k4", 0.08)
    right = top.end(n_width=0.52, p_width=0.79)

    # supplies, n node by met1 over the n contacts, X by li1
    top.supply_n("k3")
    # k4 reaches VPWR by a met1 finger: li1 down to the middle would meet the latch's g contact below
    top.supply_p("k0", P_WIDE)
    top.supply_p("k4", P_WIDE, finger=True)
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
    return right


def feed(d: Drawing, top: Row, x: float):
    """en0b's contact on poly through the middle, with li1 up to the p level row of the top half."""
    d.poly_pad(x, *MIDDLE_LICON)
    d.li(x - HALF, MIDDLE_LICON[0] - 0.08, x + HALF, mirror(P_LEVEL) + HALF)
    top.landing(x, P_LEVEL)


def select_logic(d: Drawing, width: float):
    """The select logic between the two sides, width um wide; returns its rows."""
    bottom = Row(d, False)
    enable_right = enable_gate(bottom, 0.325)
    at = bottom.at
    top = top_left(d, bottom)
    up = top.at

    # whole-height gates of the enable gate and the NANDs; RESET_B runs up to its own contact
    for name in ("g_hsb", "g_en1b", "g_reset", "g_en0b", "g_hs"):
        bottom.poly(at[name] - GATE / 2, N_BOTTOM - ENDCAP, at[name] + GATE / 2, mirror(N_BOTTOM - ENDCAP))

    # the island of the set nfets and the held select, placed as far left as puts S's gate contact on a track
    least = snap(enable_right + 0.83)
    scratch = Row(d, False)
    select_slots(scratch, least)
    select_right = select_island(bottom, snap(least + track_shift(d, scratch.at["h_s"])))
    if track_shift(d, at["h_s"]):
        raise ValueError(f"the latch's S gate at {d.at(at['h_s'])} um is off the li1 tracks")

    # d1b: from its n output along the top's n row to a riser past the NAND, down to the request row
    d1b_x = snap(up["d1_k2"] + 2 * HALF + rule("li.3"))
    top.li(up["d1_k2"] - HALF, N_LICON[0] - 0.08, d1b_x + HALF, N_LICON[1] + 0.08)
    d.li(d1b_x - HALF, ROWS["request"] - HALF, d1b_x + HALF, mirror(N_LICON[0] - 0.08))
    bottom.landing(d1b_x, ROWS["request"])
    bottom.wire(d1b_x, width, ROWS["request"])

    # d0b: from its n output along the top's n row to a riser at the left edge
    d0b_x = snap(up["d0_k0"] - 0.44)
    top.li(d0b_x - HALF, N_LICON[0] - 0.08, up["d0_k0"] + HALF, N_LICON[1] + 0.08)
    d.li(d0b_x - HALF, ROWS["request"] - HALF - 0.03, d0b_x + HALF, mirror(N_LICON[0] - 0.08))
    bottom.landing(d0b_x, ROWS["request"])
    bottom.wire(0.0, d0b_x, ROWS["request"])

    # ready's hold and inverter past d1b's riser, then en0b's second feed and the output gate
    ready_core(top, snap(d1b_x + 2 * HALF + rule("li.3") - HALF - 0.06))
    feed_x = snap(up["r_y"] + 2 * HALF + rule("li.3"))
    a0b_drop = snap(up["r_y"] + HALF + 0.03 + rule("m1.2") + 0.07)
    k0 = max(snap(feed_x + 2 * HALF + rule("li.3")), snap(a0b_drop + 0.07 + rule("m1.2") + HALF + 0.06))
    output_right = output_gate(top, snap(k0 - HALF - 0.06))
    if output_right > width - 0.5:
        raise ValueError(f"the output gate ends at {d.at(output_right)} um, too near the right side")

    # en0b: met1 from the left edge to both feeds, on the enable gate's en0b gate and under the output gate
    feed(d, top, at["g_en0b"])
    feed(d, top, feed_x)
    bus_right = snap(up["en0b_x"] + GATE / 2)
    keeper_pad = snap(at["h_keep"] - HALF - 0.05)
    if snap(keeper_pad - bus_right) < rule("poly.2"):
        raise ValueError(f"en0b's bus ends at {d.at(bus_right)} um, too near the keeper's contact")
    bottom.poly(feed_x - GATE / 2, BUS[0], bus_right, BUS[1])
    top.poly(up["en0b_x"] - GATE / 2, mirror(BUS[0]), up["en0b_x"] + GATE / 2, P_TOP + ENDCAP)
    top.wire(0.0, feed_x, P_LEVEL)

    # readyb: from the set nfets' contact up over their gate contacts, along to the hold's n contact and up
    bottom.li(at["s_ready"] - HALF, N_LICON[0] - 0.08, at["s_ready"] + HALF, READYB_JOG[1])
    lo, hi = sorted((at["s_ready"], up["r_b"]))
    bottom.li(lo - HALF, READYB_JOG[0], hi + HALF, READYB_JOG[1])
    d.li(up["r_b"] - HALF, READYB_JOG[0], up["r_b"] + HALF, mirror(P_LICON[1] + 0.08))

    # ready: from the inverter down to its row across the bottom half, and along the gate contact row to the hold
    d.li(up["r_y"] - HALF, READY_ROW - HALF - 0.03, up["r_y"] + HALF, mirror(P_LICON[1] + 0.08))
    bottom.landing(up["r_y"], READY_ROW)
    bottom.wire(0.0, width, READY_ROW)
    top.wire(up["r_ready"], up["r_y"], PAD_MCON)

    # RESET_B: from its contact between the NANDs along the gate contact row to the hold. The LEF carries this met1
    # in RESET_B's pin, so its landing reaches down over the met1 track at 4.25 um (the audit's GRID.PIN_TRACK).
    top.landing(up["t_reset"], PAD_MCON)
    top.met1(up["t_reset"] - HALF - 0.06, PAD_MCON + HALF + 0.03, up["t_reset"] + HALF + 0.06, snap(mirror(4.22)))
    top.wire(up["t_reset"], up["r_reset"], PAD_MCON)

    # g: from the enable gate's n contact along its row to the latch
    bottom.landing(at["g_c1"], ROWS["g"])
    bottom.landing(at["g_land"], ROWS["g"])
    bottom.wire(at["g_c1"], at["g_land"], ROWS["g"])

    # gb: from its inverter to the keeper's n part and to ready's set nfets
    for x in (at["h_gb"], at["h_keep"], at["s_gb0"], at["s_gb1"]):
        bottom.landing(x, ROWS["gb"])
    bottom.wire(at["s_gb1"], at["h_gb"], ROWS["gb"])

    # hs: from the inverter to the enable gate, the set nfet and the keeper
    for x in (at["g_hs"], at["s_hs"], at["i_hs"], at["h_hs"]):
        bottom.landing(x, ROWS["hs"])
    bottom.wire(at["g_hs"], at["h_hs"], ROWS["hs"])

    # hsb: from the latch over the bottom half to the set nfets, the inverter and the enable gate's hsb contact,
    # whose landing is narrow along x
    for x in (at["h_c1"], at["i_hsb"], at["s_hsb"], at["s_c"]):
        bottom.landing(x, ROWS["hsb"])
    bottom.wire(at["g_hsb"], at["h_c1"], ROWS["hsb"])
    narrow_landing(bottom, at["g_hsb"], ROWS["hs"])
    bottom.met1(at["g_hsb"] - HALF - 0.03, ROWS["hsb"] - 0.07, at["g_hsb"] + HALF + 0.03, ROWS["hs"])

    # signals from the sides: a0b from the left, en1b and a1b from the right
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
    if select_right > width - 0.3:
        raise ValueError(f"the latch ends at {d.at(select_right)} um, too near the right side")
    return bottom, top


def narrow_landing(row: Row, x: float, y: float):
    """met1 around an mcon: 0.03 along x, 0.06 along y."""
    row.d.mcon(x, y, row.top)
    row.met1(x - HALF - 0.03, y - HALF - 0.06, x + HALF + 0.03, y + HALF + 0.06)
