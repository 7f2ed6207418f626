"""Minimum period of the divide-by-2 cell"""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mesa_clk.studies.spice import corner, model_cards, run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "min_period"
LIBERTY = ROOT / "build" / "lib" / "tt" / "mesa_clk__tt_025C_1v80.lib"
NETLIST = ROOT / "build" / "extracted" / "mesa_clk__div2_1.spice"
CELL = "mesa_clk__div2_1"

SLEW = 0.1225  # ns, 20 % to 80 %
RAMP = SLEW / 0.6  # ns, rail to rail
LOAD = 8.8  # fF
RELEASE = 2.0  # ns
FIRST_EDGE = 2.5  # ns, start of the first CLK ramp
CYCLES = 12
NEEDED = 8


class MinPeriodError(RuntimeError):
    """The Liberty file gives no min_period for the pin."""


def group(text: str, kind: str, name: str, where: str) -> str:
    """The body of the first group 'kind (name) { ... }' in text."""
    header = re.search(rf"\b{kind}\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{", text)
    if not header:
        raise MinPeriodError(f"{where} has no {kind} ({name})")
    depth = 1
    for index in range(header.end(), len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[header.end():index]
    raise MinPeriodError(f"{where}: {kind} ({name}) is not closed")


def min_period(path: Path, cell: str = CELL, pin: str = "CLK") -> float:
    """min_period of a pin, in ns."""
    if not path.is_file():
        raise MinPeriodError(f"{path} is missing: run the characteriser (make lib) first")
    text = re.sub(r"/\*.*?\*/", "", path.read_text(), flags=re.S)
    body = group(group(text, "cell", cell, str(path)), "pin", pin, f"{path}, cell {cell}")
    found = re.search(r"^\s*min_period\s*:\s*([-+0-9.eE]+)\s*;", body, re.M)
    if not found:
        raise MinPeriodError(f"{path}: pin {pin} of {cell} has no min_period")
    return float(found[1])


def liberty_period() -> float:
    period = min_period(LIBERTY)
    print(f"{LIBERTY.name}: min_period of {CELL} CLK is {period:.4f} ns")
    return period


# Check with ngspice

def deck(period: float) -> str:
    where = corner("tt")
    vdd = where.vdd
    if period / 2 <= RAMP:
        raise ValueError(f"a {period:.4f} ns period leaves no flat top between {RAMP:.4f} ns clock ramps")

    # Build the clock, 50 % duty at mid swing
    points = [(0.0, 0.0)]
    for index in range(CYCLES + 1):
        rise = FIRST_EDGE + index * period
        points += [(rise, 0.0), (rise + RAMP, vdd), (rise + period / 2, vdd), (rise + period / 2 + RAMP, 0.0)]
    clock = " ".join(f"{time:.5f}n {level:g}" for time, level in points)

    # Run one period past the last judged cycle so that its swing can finish
    stop = FIRST_EDGE + (CYCLES + 1) * period

    return "\n".join([
        f"* {CELL} at {period:.4f} ns, tt",
        *model_cards(where),
        f".temp {where.temp:g}",
        f".include {NETLIST}",
        f"vpwr vpwr 0 {vdd}",
        f"vpb vpb 0 {vdd}",
        "vgnd vgnd 0 0",
        "vnb vnb 0 0",
        f"vreset reset_b 0 pwl(0 0 {RELEASE}n 0 {RELEASE + RAMP:.5f}n {vdd})",
        f"vclk clk 0 pwl({clock})",
        f"xdut clk reset_b vgnd vnb vpb vpwr q {CELL}",
        f"cload q 0 {LOAD}f",
        f".tran 1p {stop:.5f}n 0 2p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata waves.txt v(clk) v(q)",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def full_swings(time: np.ndarray, q: np.ndarray, vdd: float) -> list[float]:
    """Start times of the swings of Q from below 10 % of vdd to above 90 % or back, which alternate.
    A swing starts at its last crossing of the near threshold, so partial swings are never counted."""
    low, high = 0.1 * vdd, 0.9 * vdd
    found, level, start = [], int(q[0] > high), time[0]
    for index in range(1, len(q)):
        if level == 0:
            if q[index - 1] <= low < q[index]:
                start = time[index]
            elif q[index] > high:
                found.append(start)
                level = 1
        else:
            if q[index - 1] >= high > q[index]:
                start = time[index]
            elif q[index] < low:
                found.append(start)
                level = 0
    return found


def good_cycles(time: np.ndarray, q: np.ndarray, vdd: float, period: float) -> tuple[int, list[int]]:
    """The longest run of clock cycles that each start exactly one full swing of Q, and the swings per cycle.
    A cycle runs from the mid-swing point of one rising CLK edge to that of the next."""
    cleared = q[np.searchsorted(time, FIRST_EDGE * 1e-9)]
    assert cleared < 0.1 * vdd, f"Q is {cleared:.3f} V before the first clock edge, so RESET_B did not clear it"
    edges = (FIRST_EDGE + RAMP / 2 + period * np.arange(CYCLES + 1)) * 1e-9
    starts = np.array(full_swings(time, q, vdd))
    counts = [int(np.sum((starts >= begin) & (starts < end))) for begin, end in zip(edges, edges[1:])]
    longest = length = 0
    for count in counts:
        length = length + 1 if count == 1 else 0
        longest = max(longest, length)
    return longest, counts


@pytest.mark.parametrize("factor, divides", [(1.05, True), (0.9, False)])
def test_divides_at_min_period(factor, divides, tmp_path):
    period = factor * liberty_period()
    vdd = corner("tt").vdd

    # Simulate one deck per period
    print(f"ngspice: {factor} x min_period = {period:.4f} ns", flush=True)
    run(deck(period), tmp_path)
    waves = np.loadtxt(tmp_path / "waves.txt", skiprows=1)
    time, q = waves[:, 0], waves[:, 2]

    # Count full swings against clock edges
    longest, counts = good_cycles(time, q, vdd, period)
    running = time >= (FIRST_EDGE + RAMP) * 1e-9
    print(f"full swings of Q per clock cycle: {counts}")
    print(f"longest run of cycles with one full swing: {longest} of {CYCLES} (needed {NEEDED}), "
          f"Q between {q[running].min():.3f} and {q[running].max():.3f} V")
    if divides:
        assert longest >= NEEDED, f"Q did not divide with full swing at {period:.4f} ns ({factor} x min_period)"
    else:
        assert longest < NEEDED, f"Q still divided with full swing at {period:.4f} ns ({factor} x min_period)"


# Check with OpenSTA

def sta(period: float, folder: Path) -> str:
    (folder / "clock.sdc").write_text(f"create_clock -name clk -period {period:.4f} [get_ports clk]\n")
    (folder / "check.tcl").write_text("\n".join([
        f"read_liberty {LIBERTY}",
        f"read_verilog {CASES / 'div2_top.v'}",
        "link_design div2_top",
        "read_sdc clock.sdc",
        'puts "@@ violators"',
        "report_check_types -min_period -violators -digits 4",
        'puts "@@ verbose"',
        "report_check_types -min_period -verbose -digits 4",
        "",
    ]))
    done = subprocess.run(["sta", "-no_init", "-exit", "check.tcl"], cwd=folder, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    print(output)
    assert done.returncode == 0, f"sta exited with {done.returncode}"
    assert not re.search(r"^Error\b", output, re.M), "sta reported an error"
    assert "@@ verbose" in output, "sta stopped before the checks"
    return output


@pytest.mark.parametrize("factor, violated", [(0.97, True), (1.03, False)])
def test_sta_min_period(factor, violated, tmp_path):
    period = factor * liberty_period()
    print(f"sta: clk at {factor} x min_period = {period:.4f} ns", flush=True)
    output = sta(period, tmp_path)

    # Split the two reports
    violators, verbose = output.split("@@ violators")[1].split("@@ verbose")
    assert re.search(r"^\s*-?[0-9.]+\s+min period$", verbose, re.M), "sta checked no min period on divider/CLK"
    if violated:
        assert re.search(r"^divider/CLK\s.*VIOLATED", violators, re.M), f"no min period violation at {period:.4f} ns"
    else:
        assert "VIOLATED" not in violators, f"min period violation at {period:.4f} ns"


# Read broken Liberty files

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(MinPeriodError, match="absent.lib is missing"):
        min_period(tmp_path / "absent.lib")
    print("missing Liberty file rejected")


def test_liberty_without_min_period_fails(tmp_path):
    assert LIBERTY.is_file(), f"{LIBERTY} is missing: run the characteriser (make lib) first"
    text = LIBERTY.read_text()
    stripped = re.sub(r"^[ \t]*min_period\s*:.*\n", "", text, flags=re.M)
    assert stripped != text, f"{LIBERTY} has no min_period to remove"
    path = tmp_path / LIBERTY.name
    path.write_text(stripped)
    with pytest.raises(MinPeriodError, match=f"pin CLK of {CELL} has no min_period"):
        min_period(path)
    print("Liberty file without min_period rejected")
