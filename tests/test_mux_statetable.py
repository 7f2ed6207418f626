"""Clock mux statetable"""

import itertools
import shutil
import subprocess
from pathlib import Path

from mesa_clk.characterise.statetable import CELL, INPUTS, NODES, latch, liberty_group, next_state, rows, steps

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "cells" / "verilog" / f"{CELL}.v"
LIBRARY = "mesa_clk_statetable"
MARK = "@@"

SYMBOLS = {
    "L": lambda before, now: now == 0,
    "H": lambda before, now: now == 1,
    "R": lambda before, now: (before, now) == (0, 1),
    "F": lambda before, now: (before, now) == (1, 0),
    "~R": lambda before, now: (before, now) != (0, 1),
    "~F": lambda before, now: (before, now) != (1, 0),
    "-": lambda before, now: True,
}

# Each step toggles one input, starting from RESET_B, A0, A1 and S all low. Side 0 is enabled by two A0
# falls, S then rises, two more A0 falls drop en0 and two A1 falls raise en1.
HANDOVER = ("RESET_B", "A0", "A0", "A0", "A0", "S", "A0", "A0", "A0", "A0",
            "A1", "A1", "A1", "A1", "A1", "A0", "A1", "A0")
FOLLOWING = 4  # last steps of HANDOVER in which X must equal A1


def lookup(table, before: dict, now: dict, nodes: dict) -> dict | None:
    """The next nodes from the first row that fits, or None if no row fits."""
    for inputs, current, after in table:
        pairs = [(before[name], now[name]) for name in INPUTS] + [(nodes[name], nodes[name]) for name in NODES]
        if all(SYMBOLS[symbol](*pair) for symbol, pair in zip(inputs.split() + current.split(), pairs)):
            return {name: nodes[name] if symbol == "N" else int(symbol == "H") for name, symbol in zip(NODES, after.split())}
    return None


def mismatches(table) -> list:
    """(before, now, nodes) of every step where the table and next_state disagree."""
    found = []
    for levels in itertools.product((0, 1), repeat=len(NODES)):
        nodes = dict(zip(NODES, levels))
        for before, now in steps():
            if lookup(table, before, now, nodes) != next_state(before, now, nodes):
                found.append((before, now, nodes))
    return found


def output(levels: dict, nodes: dict) -> int | None:
    if None in (nodes["en0b"], nodes["en1b"]):
        return None
    return int(bool(levels["A0"] and not nodes["en0b"] or levels["A1"] and not nodes["en1b"]))


def find_tool(name: str) -> str:
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


# table and reference

def test_rows_are_well_formed():
    table = rows()
    print(f"{CELL} statetable: {len(table)} rows")
    for inputs, current, after in table:
        assert len(inputs.split()) == len(INPUTS) and set(inputs.split()) <= set(SYMBOLS)
        assert len(current.split()) == len(NODES) and set(current.split()) <= {"L", "H", "-"}
        assert len(after.split()) == len(NODES) and set(after.split()) <= {"L", "H", "N"}


def test_one_latch_pass_settles():
    count = 0
    for select, levels in itertools.product((0, 1), itertools.product((0, 1), repeat=len(NODES))):
        nodes = dict(zip(NODES, levels))
        once = nodes | {"hs": latch(nodes, select)}
        assert latch(once, select) == once["hs"], f"hs moves again after one pass from {nodes}, S = {select}"
        count += 1
    print(f"one latch pass settles hs in all {count} cases")


def test_table_matches_reference():
    wrong = mismatches(rows())
    print(f"{2 ** len(NODES) * len(steps())} steps compared, {len(wrong)} mismatches")
    assert not wrong, f"first mismatch: {wrong[0]}"


def test_row_order_matters():
    table = rows()
    reset = [row for row in table if row[0].split()[INPUTS.index("RESET_B")] == "L"]
    moved = [row for row in table if row not in reset] + reset
    wrong = mismatches(moved)
    print(f"{len(reset)} reset rows moved to the end: {len(wrong)} mismatches")
    assert reset and wrong


# handover against the Verilog model

def bench_source(vectors: list[dict]) -> str:
    probes = ", ".join(["X"] + [f"dut.{name}" for name in NODES])
    lines = ["`timescale 1ns / 1ps", "module bench;", "  supply1 vpwr;", "  supply0 vgnd;",
             "  reg A0, A1, S, RESET_B;", "  wire X;",
             f"  {CELL} dut (.X(X), .A0(A0), .A1(A1), .S(S), .RESET_B(RESET_B), "
             ".VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd));",
             "  initial begin",
             # Wait before the first vector so that RESET_B falls from x while the model's always blocks listen.
             "    #1;"]
    for levels in vectors:
        bits = "".join(str(levels[name]) for name in INPUTS)
        lines.append(f"    {{{', '.join(INPUTS)}}} = 4'b{bits};")
        lines.append(f'    #10 $display("{MARK} %b %b %b %b %b %b", {probes});')
    return "\n".join(lines + ["  end", "endmodule", ""])


def simulate(vectors: list[dict], folder: Path) -> list[str]:
    """'X q01 en0b q11 en1b hs' after each vector, from iverilog."""
    bench = folder / "bench.v"
    bench.write_text(bench_source(vectors))
    compiled = subprocess.run([find_tool("iverilog"), "-g2005", "-o", "bench.vvp", str(MODEL), bench.name],
                              cwd=folder, capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    done = subprocess.run([find_tool("vvp"), "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return [line.removeprefix(MARK).strip() for line in done.stdout.splitlines() if line.startswith(MARK)]


def test_handover_matches_model(tmp_path):
    vectors = [dict.fromkeys(INPUTS, 0)]
    for name in HANDOVER:
        vectors.append(vectors[-1] | {name: 1 - vectors[-1][name]})
    model = simulate(vectors, tmp_path)
    assert len(model) == len(vectors)

    # step the table and the reference from unknown nodes
    table, reference = dict.fromkeys(NODES), dict.fromkeys(NODES)
    previous = vectors[0]
    for step, (levels, seen) in enumerate(zip(vectors, model)):
        table = lookup(rows(), previous, levels, table)
        assert table is not None, f"step {step}: no row fits"
        reference = next_state(previous, levels, reference)
        shown = " ".join(str(value) for value in [output(levels, table)] + [table[name] for name in NODES])
        moved = next((name for name in INPUTS if previous[name] != levels[name]), "-")
        print(f"step {step:2} {moved:7} table {shown}  model {seen}")
        assert table == reference, f"step {step}: table {table}, reference {reference}"
        assert shown == seen, f"step {step}: table gives {shown}, the model {seen}"
        previous = levels

    # X follows A1 after the handover
    assert (table["en0b"], table["en1b"], table["hs"]) == (1, 0, 1)
    for levels, seen in zip(vectors[-FOLLOWING:], model[-FOLLOWING:]):
        assert seen.split()[0] == str(levels["A1"])


# readers of the Liberty text

def library_text() -> str:
    inputs = "".join(f"    pin ({name}) {{\n      direction : input;\n      capacitance : 0.002;\n"
                     "      related_power_pin : VPWR;\n      related_ground_pin : VGND;\n    }\n" for name in INPUTS)
    nodes = "".join(f'    pin ({name}) {{\n      direction : internal;\n      internal_node : "{name}";\n    }}\n'
                    for name in NODES)
    return (f"library ({LIBRARY}) {{\n"
            "  delay_model : table_lookup;\n"
            '  time_unit : "1ns";\n'
            '  voltage_unit : "1V";\n'
            '  current_unit : "1mA";\n'
            '  pulling_resistance_unit : "1kohm";\n'
            '  leakage_power_unit : "1nW";\n'
            "  capacitive_load_unit (1, pf);\n"
            "  nom_process : 1;\n"
            "  nom_voltage : 1.8;\n"
            "  nom_temperature : 25;\n"
            "  voltage_map (VPWR, 1.8);\n"
            "  voltage_map (VGND, 0);\n"
            f"  cell ({CELL}) {{\n"
            "    pg_pin (VPWR) {\n      pg_type : primary_power;\n      voltage_name : VPWR;\n    }\n"
            "    pg_pin (VGND) {\n      pg_type : primary_ground;\n      voltage_name : VGND;\n    }\n"
            f"{inputs}"
            "    pin (X) {\n      direction : output;\n      related_power_pin : VPWR;\n      related_ground_pin : VGND;\n"
            '      state_function : "(A0 & !en0b) | (A1 & !en1b)";\n    }\n'
            f"{nodes}"
            f"{liberty_group('    ')}"
            "  }\n}\n")


def test_opensta_reads_library(tmp_path):
    library = tmp_path / "mux.lib"
    library.write_text(library_text())
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\n"
                      f'puts "cell [get_full_name [get_lib_cells {LIBRARY}/{CELL}]]"\n'
                      f"foreach pin [get_lib_pins {LIBRARY}/{CELL}/*] {{\n"
                      '  puts "pin [get_full_name $pin] [get_property $pin direction]"\n}\n')
    done = subprocess.run([find_tool("sta"), "-no_init", "-exit", str(script)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    lines = (done.stdout + done.stderr).splitlines()
    for line in lines:
        if line.startswith(("cell", "pin", "Warning", "Error")):
            print("  sta:", line)
    assert done.returncode == 0
    assert not [line for line in lines if line.startswith(("Warning", "Error"))]
    assert f"cell {LIBRARY}/{CELL}" in lines
    assert {f"pin {name} internal" for name in NODES} <= set(lines)


def test_yosys_reads_library(tmp_path):
    library = tmp_path / "mux.lib"
    library.write_text(library_text())
    done = subprocess.run([find_tool("yosys"), "-q", "-p", f"read_liberty -lib {library}"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    for line in (done.stdout + done.stderr).splitlines():
        print("  yosys:", line)
    assert done.returncode == 0
