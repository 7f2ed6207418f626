"""MOS stacks, contacts and li1 straps"""

from dataclasses import dataclass, field

from mesa_audit.tech import LAYER, rule

from .template import Cell, snap

LICON = rule("licon.1")
LICON_PITCH = LICON + rule("licon.2")
DIFF_ENCLOSURE = rule("licon.5a")
GATE_SPACE = rule("licon.11")
ENDCAP = rule("poly.8")
LI_END = rule("li.5")
NPC_ENCLOSURE = rule("licon.6")


@dataclass
class Stack:
    """One diffusion with contact columns and gates from left to right.

    items is a list of "c" for a contact column or a gate length in um.
    """

    left: float
    bottom: float
    top: float
    items: list
    contacts: list = field(default_factory=list)  # x of each contact column's left edge
    gates: list = field(default_factory=list)  # (x0, x1) of each gate

    def __post_init__(self):
        x = snap(self.left + DIFF_ENCLOSURE)
        for item in self.items:
            if item == "c":
                self.contacts.append(x)
                x = snap(x + LICON + GATE_SPACE)
            else:
                self.gates.append((x, snap(x + item)))
                x = snap(x + item + GATE_SPACE)
        self.right = snap(x - GATE_SPACE + DIFF_ENCLOSURE)

    @property
    def width(self) -> float:
        return snap(self.top - self.bottom)

    def draw(self, cell: Cell, layer=LAYER.DIFF):
        cell.rect(layer, self.left, self.bottom, self.right, self.top)


def licon_column(cell: Cell, x: float, low: float, high: float, count: int | None = None) -> list[tuple[float, float]]:
    """Licons of one column between low and high, centred; returns each licon's (y0, y1)."""
    room = high - low
    most = int((room - LICON + 1e-6) // LICON_PITCH) + 1
    count = most if count is None else count
    if count < 1 or count > most:
        raise ValueError(f"{cell.name}: {count} licons don't fit between {low} and {high}")
    start = snap(low + (room - LICON - (count - 1) * LICON_PITCH) / 2)
    placed = []
    for index in range(count):
        y0 = snap(start + index * LICON_PITCH)
        cell.rect(LAYER.LICON1, x, y0, x + LICON, y0 + LICON)
        placed.append((y0, snap(y0 + LICON)))
    return placed


def diffusion_contacts(cell: Cell, stack: Stack, index: int, low: float | None = None, high: float | None = None,
                       count: int | None = None):
    """Licons in one contact column of a stack, kept within its diffusion; returns their span."""
    low = stack.bottom + DIFF_ENCLOSURE if low is None else low
    high = stack.top - DIFF_ENCLOSURE if high is None else high
    placed = licon_column(cell, stack.contacts[index], low, high, count)
    return placed[0][0], placed[-1][1]


def gate(cell: Cell, x0: float, x1: float, y0: float, y1: float):
    """A vertical poly gate from y0 to y1, which already hold the end caps."""
    cell.rect(LAYER.POLY, x0, y0, x1, y1)


def poly_contact(cell: Cell, x: float, y: float, pad: tuple | None = None):
    """A licon on poly with its lower-left corner at x, y, the poly pad around it and npc over it.

    pad gives the poly pad's (x0, y0, x1, y1); by default the licon is enclosed by licon.8 across and licon.8a along y.
    """
    cell.rect(LAYER.LICON1, x, y, x + LICON, y + LICON)
    if pad is None:
        pad = (x - rule("licon.8"), y - rule("licon.8a"), x + LICON + rule("licon.8"), y + LICON + rule("licon.8a"))
    cell.rect(LAYER.POLY, *pad)
    cell.rect(LAYER.NPC, x - NPC_ENCLOSURE, y - NPC_ENCLOSURE, x + LICON + NPC_ENCLOSURE, y + LICON + NPC_ENCLOSURE)


def strap(cell: Cell, x0: float, y0: float, x1: float, y1: float):
    """An li1 strap."""
    cell.rect(LAYER.LI1, x0, y0, x1, y1)


def mcon(cell: Cell, x: float, y: float):
    """An mcon centred at x, y."""
    half = rule("ct.1") / 2
    cell.rect(LAYER.MCON, x - half, y - half, x + half, y + half)
