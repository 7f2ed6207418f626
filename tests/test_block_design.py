"""The clock block (block/) holds every row cell of the library, so a new cell can't be left out of it."""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VERILOG = ROOT / "block" / "mesa_clk_block.v"


def instantiated(text: str) -> dict[str, str]:
    """{instance: cell} of every mesa_clk cell that the Verilog instantiates by name."""
    found = {}
    for cell, instance in re.findall(r"^\s*(mesa_clk__\w+)\s+(\w+)\s*\(", text, re.M):
        if instance in found:
            raise ValueError(f"instance {instance} is declared twice")
        found[instance] = cell
    return found


def library_cells() -> set[str]:
    return set(tomllib.loads((ROOT / "signoff" / "mesa_clk.toml").read_text())["library"]["cells"])


def tap_cell() -> str:
    return tomllib.loads((ROOT / "cells" / "tap.toml").read_text())["cell"]


def test_the_block_instantiates_every_row_cell_but_the_tap():
    # The tap script places the declared tap cell; every other row cell is in the Verilog.
    cells = set(instantiated(VERILOG.read_text()).values())
    assert cells | {tap_cell()} == library_cells()
    assert tap_cell() not in cells


def test_the_comparison_finds_a_cell_left_out():
    text = re.sub(r"^\s*mesa_clk__delay_1 .*$", "", VERILOG.read_text(), flags=re.M)
    assert set(instantiated(text).values()) | {tap_cell()} != library_cells()


def test_the_comparison_finds_a_cell_that_the_library_does_not_list():
    text = VERILOG.read_text().replace("mesa_clk__delay_1 u_dly", "mesa_clk__delay_9 u_dly")
    assert set(instantiated(text).values()) | {tap_cell()} != library_cells()


def test_a_doubled_instance_name_is_refused():
    with pytest.raises(ValueError, match="twice"):
        instantiated("mesa_clk__delay_1 u_a (.A(a), .X(b));\nmesa_clk__div2_1 u_a (.CLK(a));\n")


def test_the_makefile_gives_the_flow_the_library_cells():
    makefile = (ROOT / "Makefile").read_text()
    listed = re.search(r"^CELLS := (.*)$", makefile, re.M)
    assert listed and set(listed[1].split()) == library_cells()
    assert 'MESA_CELLS="$(CELLS)"' in makefile
