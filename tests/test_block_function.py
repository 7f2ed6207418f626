"""The routed netlist of the clock block (make block) in Icarus Verilog, with the project's cell models and
the kit's functional models: the counters count the selected clock's divided and delayed edges, and the
mux hands over from clk0 to clk1."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "block" / "6_final.v"
PERIODS = {"clk0": 10.0, "clk1": 13.7}  # ns, as in block/constraint.sdc
RESET_END = 52.0
WINDOW = 800.0  # ns of each measurement window
SWITCH = 1000.0  # sel rises here
SETTLE = 100.0  # ns after a change of sel before its window opens


def bench() -> str:
    first = (RESET_END + SETTLE, RESET_END + SETTLE + WINDOW)
    second = (SWITCH + SETTLE, SWITCH + SETTLE + WINDOW)
    return f"""`timescale 1ns / 1ps
module bench;
  reg clk0 = 0, clk1 = 0, sel = 0, rst_n = 1;
  wire [3:0] count_div, count_dly;
  mesa_clk_block dut (.clk0(clk0), .clk1(clk1), .sel(sel), .rst_n(rst_n), .count_div(count_div), .count_dly(count_dly));
  always #{PERIODS['clk0'] / 2} clk0 = ~clk0;
  always #{PERIODS['clk1'] / 2} clk1 = ~clk1;
  integer div = 0, dly = 0, counting = 0;
  always @(count_div[0]) if (counting) div = div + 1;
  always @(count_dly[0]) if (counting) dly = dly + 1;
  initial begin
    #2 rst_n = 0;
    #{RESET_END - 2} rst_n = 1;
    #{first[0] - RESET_END} counting = 1;
    #{WINDOW} counting = 0;
    $display("WINDOW sel=0 div=%0d dly=%0d bits=%b%b", div, dly, count_div, count_dly);
    div = 0; dly = 0;
    #{SWITCH - first[1]} sel = 1;
    #{SETTLE} counting = 1;
    #{WINDOW} counting = 0;
    $display("WINDOW sel=1 div=%0d dly=%0d bits=%b%b", div, dly, count_div, count_dly);
    $finish;
  end
endmodule
"""


def simulate(tmp_path: Path, netlist: Path) -> dict[int, dict]:
    """{sel: {"div": toggles of count_div[0], "dly": toggles of count_dly[0], "bits": the outputs}}."""
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist} is missing: run make block")
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        raise FileNotFoundError("Icarus Verilog (iverilog, vvp) is not on PATH")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    (tmp_path / "bench.v").write_text(bench())
    sources = [tmp_path / "bench.v", netlist, *sorted((ROOT / "cells" / "verilog").glob("mesa_clk__*.v")),
               kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]
    subprocess.run([iverilog, "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(tmp_path / "sim"),
                    *map(str, sources)], check=True, capture_output=True, text=True, timeout=300)
    done = subprocess.run([vvp, "-n", str(tmp_path / "sim")], check=True, capture_output=True, text=True, timeout=300)
    found = {}
    for sel, div, dly, bits in re.findall(r"WINDOW sel=(\d) div=(\d+) dly=(\d+) bits=(\S+)", done.stdout):
        found[int(sel)] = {"div": int(div), "dly": int(dly), "bits": bits}
    if set(found) != {0, 1}:
        raise ValueError(f"the bench printed no result for each select:\n{done.stdout}")
    return found


@pytest.fixture(scope="module")
def windows(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("block_function"), NETLIST)


@pytest.mark.parametrize("sel, clock", [(0, "clk0"), (1, "clk1")])
def test_the_delayed_clock_counter_counts_every_edge_of_the_selected_clock(windows, sel, clock):
    edges = WINDOW / PERIODS[clock]
    assert abs(windows[sel]["dly"] - edges) <= 1, windows[sel]


@pytest.mark.parametrize("sel, clock", [(0, "clk0"), (1, "clk1")])
def test_the_divided_clock_counter_counts_every_second_edge(windows, sel, clock):
    edges = WINDOW / PERIODS[clock] / 2
    assert abs(windows[sel]["div"] - edges) <= 1, windows[sel]


def test_no_output_is_unknown_after_reset(windows):
    for sel in (0, 1):
        assert re.fullmatch(r"[01]{8}", windows[sel]["bits"]), windows[sel]


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="make block"):
        simulate(tmp_path, tmp_path / "6_final.v")
