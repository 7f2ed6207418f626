"""Ports of each cell, read from its schematic and Verilog model"""

import re
from dataclasses import dataclass
from pathlib import Path

from mesa_audit.tech import SUPPLY_USES

ROOT = Path(__file__).resolve().parents[3]


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str  # input, output or inout
    use: str  # signal, clock, power or ground


def schematic_ports(name: str, root: Path = ROOT) -> list[str]:
    path = root / "cells" / "spice" / f"{name}.spice"
    text = path.read_text()
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise ValueError(f"{path}: no .subckt {name}")
    return found[1].split()


def verilog_directions(name: str, root: Path = ROOT) -> dict[str, str]:
    path = root / "cells" / "verilog" / f"{name}.v"
    text = re.sub(r"//.*", "", path.read_text())
    directions = {}
    for direction, names in re.findall(r"\b(input|output|inout)\b([^;]*);", text):
        names = re.sub(r"\b(reg|wire|logic|signed)\b", "", re.sub(r"\[[^]]*\]", "", names))
        for port in re.findall(r"\w+", names):
            directions[port] = direction
    if not directions:
        raise ValueError(f"{path}: no port declarations")
    return directions


def verilog_clocks(name: str, root: Path = ROOT) -> set[str]:
    """Inputs that clock the model: named in an edge of an always block, and never tested as a level there."""
    path = root / "cells" / "verilog" / f"{name}.v"
    # timing checks of the specify block name data edges too, so only the behaviour is read
    text = re.sub(r"\bspecify\b.*?\bendspecify\b", "", re.sub(r"//.*", "", path.read_text()), flags=re.S)
    edges = set(re.findall(r"\b(?:posedge|negedge)\s+(\w+)", text))
    levels = set(re.findall(r"\bif\s*\(\s*[!~]?\s*(\w+)\s*\)", text))
    return edges - levels


def pins(name: str, root: Path = ROOT) -> list[Pin]:
    """Pins in the schematic's order, with the model's directions."""
    directions = verilog_directions(name, root)
    clocks = verilog_clocks(name, root)
    found = []
    for port in schematic_ports(name, root):
        if port not in directions:
            raise ValueError(f"{name}: port {port} of the schematic is not in the Verilog model")
        use = SUPPLY_USES.get(port, "").lower() or ("clock" if "CLK" in port or port in clocks else "signal")
        found.append(Pin(port, directions[port], use))
    if missing := set(directions) - {pin.name for pin in found}:
        raise ValueError(f"{name}: the Verilog model has ports the schematic lacks: {', '.join(sorted(missing))}")
    return found
