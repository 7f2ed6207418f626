"""Audit of sky130_fd_sc_hd as the kit ships it"""

from pathlib import Path

import klayout.db as db
import pytest

from mesa_audit.checks.grid import pin_track_counts
from mesa_audit.library import Library, Profile, Rail

ROOT = Path(__file__).resolve().parents[1]
TRACKS = {"li1": (0, 230, 460), "met1": (1, 170, 340)}  # axis of the box, offset and pitch in nm

# signal pin RECTs of the kit's LEF, each with the tracks that cross it
PINS = {
    "sky130_fd_sc_hd__a222oi_1": {
        ("A1", "li1"): [(2.615, 1.000, 2.925, 1.330)],  # none
        ("A2", "li1"): [(3.095, 1.000, 3.435, 1.330)],  # none
        ("B1", "li1"): [(2.135, 1.000, 2.445, 1.330)],  # none
        ("B2", "li1"): [(1.655, 1.000, 1.965, 1.330)],  # none
        ("C1", "li1"): [(0.085, 1.000, 0.545, 1.315)],  # 0.23
        ("C2", "li1"): [(0.715, 1.000, 1.085, 1.315)],  # none
        ("Y", "li1"): [
            (0.095, 2.255, 0.425, 2.465),  # 0.23
            (0.095, 1.680, 0.345, 2.255),  # 0.23
            (0.095, 1.670, 0.425, 1.680),  # 0.23
            (1.015, 1.670, 1.185, 1.830),  # 1.15
            (0.095, 1.500, 1.425, 1.670),  # 0.23, 0.69, 1.15
            (0.095, 1.485, 0.425, 1.500),  # 0.23
            (1.255, 1.330, 1.425, 1.500),  # none
            (1.255, 0.815, 1.480, 1.330),  # none
            (0.095, 0.645, 2.645, 0.815),  # 0.23, 0.69, 1.15, 1.61, 2.07, 2.53
            (0.095, 0.255, 0.425, 0.645),  # 0.23
            (2.315, 0.295, 2.645, 0.645),  # 2.53
        ],
    },
    "sky130_fd_sc_hd__xor2_2": {
        ("A", "li1"): [
            (0.705, 1.445, 1.880, 1.615),  # 1.15, 1.61
            (0.705, 1.275, 0.875, 1.445),  # none
            (0.545, 1.075, 0.875, 1.275),  # 0.69
            (1.710, 1.275, 1.880, 1.445),  # none
            (1.710, 1.075, 3.230, 1.275),  # 2.07, 2.53, 2.99
        ],
        ("B", "met1"): [
            (1.005, 1.260, 1.295, 1.305),  # none
            (3.765, 1.260, 4.055, 1.305),  # none
            (1.005, 1.120, 4.055, 1.260),  # 1.19
            (1.005, 1.075, 1.295, 1.120),  # none
            (3.765, 1.075, 4.055, 1.120),  # none
        ],
        ("X", "li1"): [
            (5.025, 1.625, 5.275, 2.125),  # none
            (5.025, 1.415, 5.895, 1.625),  # 5.29, 5.75
            (5.485, 0.905, 5.895, 1.415),  # 5.75
            (3.625, 0.725, 5.895, 0.905),  # 3.91, 4.37, 4.83, 5.29, 5.75
            (3.625, 0.645, 3.955, 0.725),  # 3.91
            (4.985, 0.645, 5.315, 0.725),  # 5.29
        ],
    },
}

# tracks of each pin, the union over its RECTs
COUNTS = {
    "sky130_fd_sc_hd__a222oi_1": {("A1", "li1"): 0, ("A2", "li1"): 0, ("B1", "li1"): 0, ("B2", "li1"): 0,
                                  ("C1", "li1"): 1, ("C2", "li1"): 0, ("Y", "li1"): 6},
    "sky130_fd_sc_hd__xor2_2": {("A", "li1"): 6, ("B", "met1"): 1, ("X", "li1"): 5},
}


@pytest.fixture(scope="module")
def hd():
    library = Library(Profile.load(ROOT / "audit" / "sky130_fd_sc_hd.toml"))
    print(f"sky130_fd_sc_hd: {len(library.cells)} cells")
    return library


def tracks_inside(layer: str, box) -> set[int]:
    axis, offset, pitch = TRACKS[layer]
    low, high = (round(value * 1000) for value in (box[axis], box[axis + 2]))
    return {track for track in range(offset, high + 1, pitch) if track >= low}


def test_inverter_boundary_from_areaid(hd):
    cell = hd.cells["sky130_fd_sc_hd__inv_1"]
    print(f"inv_1 boundary {cell.boundary} from {cell.boundary_source}")
    assert (cell.boundary, cell.boundary_source) == (db.Box(0, 0, 1380, 2720), "areaid.sc")


def test_rails(hd):
    print(f"rails: {hd.rails}")
    assert hd.rails == [Rail("VGND", "met1", 0, 480), Rail("VPWR", "met1", 2720, 480)]


@pytest.mark.parametrize("name", sorted(PINS))
def test_pin_track_counts(hd, name):
    counted = {pin: len(set().union(*(tracks_inside(pin[1], box) for box in boxes))) for pin, boxes in PINS[name].items()}
    found = pin_track_counts(hd, hd.cells[name])
    print(f"{name}: {found}")
    assert counted == COUNTS[name]
    assert found == COUNTS[name]
