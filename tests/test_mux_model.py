"""Clock mux Verilog model: pins, reset, handovers, the held select and a stopped clock in iverilog"""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from mesa_clk.views.cells import Pin, pins

ROOT = Path(__file__).resolve().parents[1]
CELL = "mesa_clk__mux2_1"
MODEL = ROOT / "cells" / "verilog" / f"{CELL}.v"
FOLDER = ROOT / "build" / "model"
MARK = "@@"
RESOLUTION = 0.001  # ns, the testbench's time precision


class ModelRunError(RuntimeError):
    """The model could not be simulated, or its log can't be read."""


@dataclass(frozen=True)
class Clock:
    period: float  # ns
    first_fall: float  # ns; the clock is high before it
    stop: float = math.inf  # ns; no edge after this time, so the clock keeps its last level

    def edges(self, end: float) -> list[tuple[float, int]]:
        found, time, level = [], self.first_fall, 0
        while time < min(end, self.stop):
            found.append((round(time, 3), level))
            time += self.period / 2
            level = 1 - level
        return found


@dataclass(frozen=True)
class Run:
    """One instance of the mux: its stimulus and the levels it must show."""
    name: str
    a0: Clock
    a1: Clock
    select: list[tuple[float, int]]  # (ns, level), the first at 0
    reset_b: list[tuple[float, int]]
    end: float
    x: list[tuple[float, int]]
    hs: list[tuple[float, int]] = field(default_factory=list)

    @property
    def half_period(self) -> float:
        return min(self.a0.period, self.a1.period) / 2

    def waveforms(self) -> dict[str, list[tuple[float, int]]]:
        """Every input as (ns, level) steps, the first at 0."""
        return {"A0": [(0.0, 1)] + self.a0.edges(self.end), "A1": [(0.0, 1)] + self.a1.edges(self.end),
                "S": self.select, "RESET_B": self.reset_b}


# A0 falls at 5 + 10 k ns and A1 at 0.7 + 7 k ns, so no two edges of the clocks coincide.
# The reset is released at 12 ns with S = 0. S rises at 51 ns, after side 0 has taken over, and
# falls at 101 ns, after side 1 has taken over.
HANDOVER = Run(
    "handover", Clock(10, 5), Clock(7, 0.7),
    select=[(0, 0), (51, 1), (101, 0)], reset_b=[(0, 0), (12, 1)], end=145,
    x=[(3, 0), (22, 0), (32, 1), (37, 0), (42, 1),  # released, two A0 falls, then A0
       (62, 1), (68, 0), (72, 0), (76, 0), (82, 1), (86, 0), (89, 1),  # last A0 pulse, idle, A1 from 81.2
       (111, 1), (114, 0), (118, 0), (122, 0), (124, 0), (132, 1), (137, 0), (141, 1)],  # back to A0 from 130
    hs=[(40, 0), (55, 1), (105, 0)])

# Released with S = 1, so hs = 1 and both enables are low. A1 falls at 20 ns and its first stage takes
# the request. S returns to 0 at 20.3 ns, and A0 falls at 20.7 and 27.7 ns. hs must hold 1 until en1
# rises at A1's fall at 30 ns. X then gives two A1 pulses and is handed back to A0 from 66.2 ns.
HELD = Run(
    "held", Clock(7, 6.7), Clock(10, 10),
    select=[(0, 1), (20.3, 0)], reset_b=[(0, 0), (15, 1)], end=80,
    x=[(3, 0), (17, 0), (23, 0), (27, 0), (32, 0), (37, 1), (42, 0), (47, 1),
       (53, 0), (57, 0), (61, 0), (67, 1), (71, 0), (75, 1)],
    hs=[(10, 1), (25, 1), (29.5, 1), (33, 0), (45, 0)])

# X follows A1 from 25.2 ns. A1 then stops, S falls at 50 ns, and X must stay at A1's last level
# while A0 runs. A reset pulse from 90 to 92 ns hands X to A0 from 110 ns.
STOPPED_X = [(3, 0), (19, 0), (26, 1), (30, 0), (33, 1)]
RECOVERED_X = [(91, 0), (102, 0), (112, 1), (117, 0), (122, 1)]
STOPPED_HS = [(40, 1), (55, 0), (91, 0), (100, 0)]
STOPPED_LOW = Run(
    "stopped_low", Clock(10, 5), Clock(7, 0.7, stop=43),
    select=[(0, 1), (50, 0)], reset_b=[(0, 0), (12, 1), (90, 0), (92, 1)], end=125,
    x=STOPPED_X + [(45, 0), (52, 0), (62, 0), (72, 0), (82, 0), (88, 0)] + RECOVERED_X, hs=STOPPED_HS)
STOPPED_HIGH = Run(
    "stopped_high", Clock(10, 5), Clock(7, 0.7, stop=47),
    select=[(0, 1), (50, 0)], reset_b=[(0, 0), (12, 1), (90, 0), (92, 1)], end=125,
    x=STOPPED_X + [(48, 1), (52, 1), (62, 1), (72, 1), (82, 1), (88, 1)] + RECOVERED_X, hs=STOPPED_HS)

RUNS = {run.name: run for run in (HANDOVER, HELD, STOPPED_LOW, STOPPED_HIGH)}


# log reading and pulse measurement

def read_changes(text: str) -> dict[tuple[str, str], list[tuple[float, str]]]:
    """{(run, signal): [(ns, value)]} from the testbench's '@@ run signal time value' lines."""
    changes = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(MARK):
            continue
        fields = line.split()
        if len(fields) != 5 or not re.fullmatch(r"[01xz]", fields[4], re.I):
            raise ModelRunError(f"log line {number}: expected '@@ run signal time value', got {line!r}")
        try:
            time = float(fields[3])
        except ValueError:
            raise ModelRunError(f"log line {number}: unreadable time in {line!r}") from None
        changes.setdefault((fields[1], fields[2]), []).append((time, fields[4].lower()))
    return changes


def level_at(changes: list[tuple[float, str]], time: float) -> str:
    """The value after the last change at or before time."""
    before = [value for when, value in changes if when <= time]
    if not before:
        raise ModelRunError(f"no value at or before {time} ns")
    return before[-1]


def shortest_pulse(edges: list[float]) -> tuple[float, float]:
    """(width, start) of the shortest interval between consecutive edges."""
    if len(edges) < 2:
        raise ModelRunError(f"{len(edges)} edges, so there is no complete pulse to measure")
    ordered = sorted(edges)
    return min((end - start, start) for start, end in zip(ordered, ordered[1:]))


def short_pulses(edges: list[float], limit: float) -> list[tuple[float, float]]:
    """(start, width) of every pulse shorter than limit, allowing the testbench's time precision."""
    ordered = sorted(edges)
    return [(start, end - start) for start, end in zip(ordered, ordered[1:]) if end - start < limit - RESOLUTION / 2]


# testbench

def find_tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise ModelRunError(f"{name} is not on PATH; Icarus Verilog is needed to run the model")
    return path


def steps(name: str, signal: str, waveform: list[tuple[float, int]]) -> str:
    """An initial block that drives signal through waveform's (ns, level) steps."""
    lines, previous = ["  initial begin", f"    {name}_{signal} = 1'b{waveform[0][1]};"], waveform[0][0]
    for time, level in waveform[1:]:
        lines.append(f"    #{time - previous:.3f} {name}_{signal} = 1'b{level};")
        previous = time
    return "\n".join(lines + ["  end"])


def bench_source(runs: list[Run]) -> str:
    blocks = []
    for run in runs:
        name = run.name
        blocks.append(f"  reg {name}_A0, {name}_A1, {name}_S, {name}_RESET_B;\n  wire {name}_X;")
        blocks.append(f"  {CELL} {name} (.X({name}_X), .A0({name}_A0), .A1({name}_A1), .S({name}_S), "
                      f".RESET_B({name}_RESET_B), .VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd));")
        blocks += [steps(name, signal, waveform) for signal, waveform in run.waveforms().items()]
        blocks.append(f'  always @({name}_X) $display("{MARK} {name} X %0.3f %b", $realtime, {name}_X);')
        blocks.append(f'  always @({name}.hs) $display("{MARK} {name} hs %0.3f %b", $realtime, {name}.hs);')
    end = max(run.end for run in runs)
    return "\n".join(["`timescale 1ns / 1ps", "module bench;", "  supply1 vpwr;", "  supply0 vgnd;", *blocks,
                      f"  initial #{end:.3f} $finish;", "endmodule", ""])


def simulate(runs: list[Run], folder: Path) -> str:
    """Compile the model with a testbench of these runs, run it, and return the log."""
    iverilog, vvp = find_tool("iverilog"), find_tool("vvp")
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "bench.v"
    bench.write_text(bench_source(runs))

    # compile, then run
    compiled = subprocess.run([iverilog, "-g2005", "-Wall", "-o", "bench.vvp", str(MODEL), bench.name],
                              cwd=folder, capture_output=True, text=True, timeout=60)
    if compiled.returncode:
        raise ModelRunError(f"iverilog failed on {bench}:\n{compiled.stderr}")
    done = subprocess.run([vvp, "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    (folder / "bench.log").write_text(log)
    if done.returncode:
        raise ModelRunError(f"vvp failed on {bench}; see {folder / 'bench.log'}")
    return compiled.stderr + log


# pins

def test_mux_pins():
    found = pins(CELL)
    print("mux2_1 pins:", [(pin.name, pin.direction) for pin in found])
    assert [(pin.name, pin.direction) for pin in found] == [
        ("A0", "input"), ("A1", "input"), ("RESET_B", "input"), ("S", "input"), ("VGND", "inout"),
        ("VNB", "inout"), ("VPB", "inout"), ("VPWR", "inout"), ("X", "output")]
    assert [pin.use for pin in found if pin.name in ("RESET_B", "S", "X")] == ["signal"] * 3


def test_mux_clock_pins():
    found = {pin.name: pin for pin in pins(CELL)}
    print("mux2_1 clock inputs:", found["A0"], found["A1"])
    assert found["A0"] == Pin("A0", "input", "clock")
    assert found["A1"] == Pin("A1", "input", "clock")


# the model in iverilog

@pytest.fixture(scope="module")
def model_log():
    print(f"mux model: iverilog on {len(RUNS)} runs in {FOLDER}", flush=True)
    log = simulate(list(RUNS.values()), FOLDER)
    for line in log.splitlines():
        if not line.startswith(MARK):
            print("  iverilog:", line)
    return read_changes(log)


@pytest.mark.parametrize("name", RUNS)
def test_model_run(model_log, name):
    run = RUNS[name]
    x, hs = model_log.get((name, "X")), model_log.get((name, "hs"))
    assert x and hs, f"{name}: the testbench printed no X or hs changes"

    # levels at the chosen times
    for signal, changes, expected in (("X", x, run.x), ("hs", hs, run.hs)):
        for time, level in expected:
            found = level_at(changes, time)
            print(f"{name}: {signal} at {time} ns is {found}, expected {level}")
            assert found == str(level), f"{name}: {signal} at {time} ns is {found}, expected {level}"

    # no unknown after time 0, and no short pulse
    unknown = [(time, value) for time, value in x if time > 0 and value not in "01"]
    assert not unknown, f"{name}: X unknown at {unknown}"
    edges = [time for time, _ in x if time > 0]
    width, start = shortest_pulse(edges)
    print(f"{name}: {len(edges)} X edges, shortest pulse {width:.3f} ns from {start:.3f} ns, "
          f"shorter input half period {run.half_period} ns")
    assert not short_pulses(edges, run.half_period), f"{name}: X pulses shorter than {run.half_period} ns"


# the measurement itself

def test_log_lines_are_read():
    text = "VCD info\n@@ held X 0.000 x\n@@ held X 0.000 0\n@@ held X 35.000 1\n@@ held hs 20.300 1\n"
    changes = read_changes(text)
    assert changes[("held", "X")] == [(0.0, "x"), (0.0, "0"), (35.0, "1")]
    assert level_at(changes[("held", "X")], 34.999) == "0"
    assert level_at(changes[("held", "X")], 35.0) == "1"


@pytest.mark.parametrize("line, message", [
    ("@@ held X 35.000", "expected '@@ run signal time value'"),
    ("@@ held X 35.000 2", "expected '@@ run signal time value'"),
    ("@@ held X late 1", "unreadable time"),
])
def test_garbled_log_line_fails(line, message):
    with pytest.raises(ModelRunError, match=message):
        read_changes(f"@@ held X 0.000 0\n{line}\n")


def test_no_value_before_the_first_change():
    with pytest.raises(ModelRunError, match="no value at or before 1 ns"):
        level_at([(2.0, "0")], 1)


@pytest.mark.parametrize("edges, first", [([10, 10.3, 15, 15.5, 20], 10), ([10, 10.5, 15, 15.3, 20], 15)])
def test_shortest_of_two_short_pulses_in_both_orders(edges, first):
    width, start = shortest_pulse(edges)
    print(f"edges {edges}: shortest {width:.3f} ns from {start} ns")
    assert width == pytest.approx(0.3) and start == first
    assert [start for start, _ in short_pulses(edges, 3.5)] == [10, 15]


def test_pulse_at_the_half_period_passes_and_one_just_short_fails():
    assert short_pulses([0, 3.5, 7, 10.5], 3.5) == []
    found = short_pulses([0, 3.5, 6.998, 10.5], 3.5)
    assert [(start, round(width, 3)) for start, width in found] == [(3.5, 3.498)]


def test_too_few_edges_fail():
    with pytest.raises(ModelRunError, match="1 edges"):
        shortest_pulse([5.0])


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelRunError, match="iverilog is not on PATH"):
        simulate([HELD], tmp_path / "model")


def test_clock_edges():
    assert Clock(10, 5).edges(21) == [(5, 0), (10, 1), (15, 0), (20, 1)]
    assert Clock(7, 0.7, stop=7).edges(30) == [(0.7, 0), (4.2, 1)]
