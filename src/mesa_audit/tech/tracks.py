"""Routing tracks read from the kit's technology LEF"""

import os
import re
from dataclasses import dataclass
from pathlib import Path

KITS = {"sky130A": "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"}


class TechLefError(RuntimeError):
    """The technology LEF is missing, unreadable or lacks a routing layer."""


@dataclass(frozen=True)
class Track:
    layer: str
    direction: str  # VERTICAL tracks run along y and step in x
    pitch: float
    offset: float

    def positions(self, start: float, stop: float) -> list[float]:
        """Track coordinates from start to stop, inclusive, in um."""
        first = max(0, int((start - self.offset) // self.pitch))
        found, index = [], first
        while (value := round(self.offset + index * self.pitch, 4)) <= stop + 1e-9:
            if value >= start - 1e-9:
                found.append(value)
            index += 1
        return found


def tech_lef_path(kit: str = "sky130A", pdk_root: str | None = None) -> Path:
    if kit not in KITS:
        raise TechLefError(f"unknown kit {kit!r}: known kits are {', '.join(KITS)}")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise TechLefError("PDK_ROOT is not set, so the technology LEF can't be found")
    return Path(root) / KITS[kit]


def read_tracks(path: Path) -> dict[str, Track]:
    """The routing layers' preferred-direction tracks of a technology LEF."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TechLefError(f"can't read the technology LEF {path}: {error.strerror}") from None
    tracks = {}
    for name, body in re.findall(r"^LAYER\s+(\S+)\s*\n(.*?)^END\s+\1\b", text, re.M | re.S):
        if not re.search(r"^\s*TYPE\s+ROUTING\s*;", body, re.M):
            continue
        direction = re.search(r"^\s*DIRECTION\s+(HORIZONTAL|VERTICAL)\s*;", body, re.M)
        pitch = re.search(r"^\s*PITCH\s+([\d.]+)(?:\s+([\d.]+))?\s*;", body, re.M)
        offset = re.search(r"^\s*OFFSET\s+([\d.]+)(?:\s+([\d.]+))?\s*;", body, re.M)
        if not (direction and pitch and offset):
            raise TechLefError(f"{path}: routing layer {name} has no DIRECTION, PITCH or OFFSET")
        # A pair of values is x then y, and a vertical layer's tracks step in x.
        step = float(pitch[2] if direction[1] == "HORIZONTAL" and pitch[2] else pitch[1])
        start = float(offset[2] if direction[1] == "HORIZONTAL" and offset[2] else offset[1])
        tracks[name] = Track(name, direction[1], step, start)
    if not tracks:
        raise TechLefError(f"{path}: no routing layer found, so this is not a technology LEF")
    return tracks


def kit_tracks(kit: str = "sky130A") -> dict[str, Track]:
    tracks = read_tracks(tech_lef_path(kit))
    for layer in ("li1", "met1", "met2"):
        if layer not in tracks:
            raise TechLefError(f"the technology LEF has no routing layer {layer}")
    return tracks
