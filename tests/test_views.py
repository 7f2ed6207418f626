"""Pins of each cell from its schematic and Verilog model, and the LEF writer's inputs"""

import pytest

from mesa_clk.views.cells import Pin, pins
from mesa_clk.views.lef import write_lef


def make(tmp_path, spice, verilog, name="cell"):
    (tmp_path / "cells" / "spice").mkdir(parents=True)
    (tmp_path / "cells" / "verilog").mkdir(parents=True)
    (tmp_path / "cells" / "spice" / f"{name}.spice").write_text(spice)
    (tmp_path / "cells" / "verilog" / f"{name}.v").write_text(verilog)
    return tmp_path


def test_delay_pins():
    found = pins("mesa_clk__delay_1")
    print("delay_1 pins:", [pin.name for pin in found])
    assert found == [Pin("A", "input", "signal"), Pin("VGND", "inout", "ground"), Pin("VNB", "inout", "ground"),
                     Pin("VPB", "inout", "power"), Pin("VPWR", "inout", "power"), Pin("X", "output", "signal")]


def test_tap_pins():
    assert [pin.name for pin in pins("mesa_clk__tap_1")] == ["VGND", "VPWR"]


def test_div2_pins():
    found = pins("mesa_clk__div2_1")
    print("div2_1 pins:", [pin.name for pin in found])
    assert found[:2] == [Pin("CLK", "input", "clock"), Pin("RESET_B", "input", "signal")]
    assert found[-1] == Pin("Q", "output", "signal")


def test_output_reg_is_one_port(tmp_path):
    root = make(tmp_path, ".subckt cell CLK Q\n.ends\n", "module cell (Q, CLK);\n output reg Q;\n input wire CLK;\nendmodule\n")
    assert [pin.name for pin in pins("cell", root)] == ["CLK", "Q"]


def test_clock_pins_are_clock_use(tmp_path):
    root = make(tmp_path, ".subckt cell CLK Q\n.ends\n", "module cell (Q, CLK);\n output Q;\n input CLK;\nendmodule\n")
    assert [pin.use for pin in pins("cell", root)] == ["clock", "signal"]


def test_timing_checks_make_no_clock(tmp_path):
    model = ("module cell (X, A, S);\n output reg X;\n input A, S;\n always @(negedge A) X <= S;\n"
             " specify\n  $setuphold(negedge A, posedge S, 0.1, 0.0);\n endspecify\nendmodule\n")
    root = make(tmp_path, ".subckt cell A S X\n.ends\n", model)
    assert [pin.use for pin in pins("cell", root)] == ["clock", "signal", "signal"]


def test_port_missing_from_the_model(tmp_path):
    root = make(tmp_path, ".subckt cell A B X\n.ends\n", "module cell (X, A);\n output X;\n input A;\nendmodule\n")
    with pytest.raises(ValueError, match="port B of the schematic"):
        pins("cell", root)


def test_port_missing_from_the_schematic(tmp_path):
    root = make(tmp_path, ".subckt cell A\n.ends\n", "module cell (X, A);\n output X;\n input A;\nendmodule\n")
    with pytest.raises(ValueError, match="the schematic lacks: X"):
        pins("cell", root)


def test_garbled_schematic(tmp_path):
    root = make(tmp_path, "* nothing here\n", "module cell (X);\n output X;\nendmodule\n")
    with pytest.raises(ValueError, match="no .subckt cell"):
        pins("cell", root)


def test_model_without_ports(tmp_path):
    root = make(tmp_path, ".subckt cell A\n.ends\n", "module cell;\nendmodule\n")
    with pytest.raises(ValueError, match="no port declarations"):
        pins("cell", root)


def test_lef_needs_its_gds(tmp_path):
    with pytest.raises(FileNotFoundError, match="run make gds first"):
        write_lef("mesa_clk__delay_1", tmp_path / "absent.gds", tmp_path / "out.lef", tmp_path / "work")


def test_edge_clocked_input_is_clock_use(tmp_path):
    model = "module cell (Q, A, R);\n output reg Q;\n input A, R;\n always @(negedge A or negedge R)\n  if (!R) Q <= 0; else Q <= ~Q;\nendmodule\n"
    root = make(tmp_path, ".subckt cell A R Q\n.ends\n", model)
    found = {pin.name: pin.use for pin in pins("cell", root)}
    print("uses:", found)
    assert found == {"A": "clock", "R": "signal", "Q": "signal"}


def test_combinational_model_has_no_clock(tmp_path):
    root = make(tmp_path, ".subckt cell A X\n.ends\n", "module cell (X, A);\n output X;\n input A;\n assign X = A;\nendmodule\n")
    assert [pin.use for pin in pins("cell", root)] == ["signal", "signal"]
