"""Schematic sweep of the divide-by-2 cell"""

import argparse
import itertools
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from mesa_clk.layout.div2 import div2
from mesa_clk.views.cells import ROOT

from .spice import MARK, SpiceError, corner, marked, models_path, run, wiring, with_diffusion

CELL = "mesa_clk__div2_1"
BUFFERED = f"{CELL}_buffered"
LOAD_FF = 5.0
SLEW_PS = 50.0  # 20 % to 80 % of the CLK ramp
PERIOD_NS = 10.0
RESET_NS = 1.0
FIRST_EDGE_NS = 3.0
EDGES = 8  # four output periods
WINDOW_EDGES = (4, 8)  # output periods 3 and 4
LEAK_EDGES = (2, 4)  # their four static halves hold each state of Q with CLK high and low
STEP_PS = 10
LEVEL_TOLERANCE = 0.1  # of VDD
SLEW_LIMITS = {"tt": 150.0, "ss": 300.0}  # ps
DUTY_LIMITS = (48.0, 52.0)  # %
# Keep a point only with its duty 0.5 % inside the limits. The lumped schematic read 0.1 to 0.2 % above the
# extracted layout at the first sizes (48.05 against 47.84 % at ss).
DUTY_KEPT = (48.5, 51.5)  # %

# swept widths in um
WN_CLK = [0.42, 0.55, 0.64]
WP_CLK = [0.42, 0.55]
WP_TI3 = [0.42, 0.49]
WN_NAND = [0.42, 0.55]
WN_OUT = [0.42, 0.52]
WP_OUT = [0.55, 0.64, 0.84, 1.0]
SWEPT = {"XMN1": "wn_clk", "XMP1": "wp_clk", "XMP8": "wp_ti3", "XMP9": "wp_ti3", "XMN10": "wn_nand", "XMN14": "wn_out",
         "XMP14": "wp_out"}
CLOCKED = {"XMP3", "XMN3", "XMP7", "XMN7", "XMP9", "XMN9", "XMP13", "XMN13"}

# Drain and source lengths as the delay cell's layout draws them, still used as estimates for this cell.
DRAIN_LENGTH, SOURCE_LENGTH = 0.265, 0.14
# Wiring capacitance of each net in fF, lumped to VGND, from signoff extract of the first layout (all widths 0.42,
# output pfet 0.55). Each figure sums the net's capacitance to every other node, so coupling between two signal
# nets is counted on both of them and the figures are upper estimates.
WIRING_FF = {"clkb": 2.11, "s1": 1.59, "CLK": 1.55, "s2": 1.38, "m2": 1.35, "m1": 0.92, "RESET_B": 0.76, "Q": 0.26}
BUFFER_WIRING_FF = {"clkp": 1.0}

SIZES = ("wn_clk", "wp_clk", "wp_ti3", "wn_nand", "wn_out", "wp_out")
LEVELS = tuple(f"level{index}" for index in range(EDGES + 1))
CROSSINGS = ("rise_nth", "rise_last", "fall_nth", "fall_last", "delay_rise", "delay_fall", "slew_rise", "slew_fall", "high", "period")
CHARGES = ("q_supply", "q_clock", "leak")


@dataclass(frozen=True)
class Point:
    wn_clk: float  # clock inverter
    wp_clk: float
    wp_ti3: float  # XMP8 and XMP9 of the slave's input
    wn_nand: float  # XMN10, the slave NAND's RESET_B nfet
    wn_out: float  # output inverter
    wp_out: float

    def size(self) -> dict:
        return {name: getattr(self, name) for name in SIZES}


def edge(index: int) -> float:
    """Start of the CLK rising ramp of this index, in ns."""
    return FIRST_EDGE_NS + index * PERIOD_NS


def window_ns() -> float:
    return edge(WINDOW_EDGES[1]) - edge(WINDOW_EDGES[0])


def fits(point: Point) -> bool:
    """Whether the nine-column layout holds these widths; the generator itself decides."""
    name = f"{CELL}_fit_" + "_".join(f"{value:g}" for value in point.size().values()).replace(".", "p")
    try:
        div2(name, point.size()).component.delete()
    except ValueError:
        return False
    return True


def grid() -> tuple[list[Point], list[Point]]:
    """Every combination of the swept widths, split into those the layout holds and those it refuses."""
    points, refused = [], []
    for values in itertools.product(WN_CLK, WP_CLK, WP_TI3, WN_NAND, WN_OUT, WP_OUT):
        point = Point(*values)
        (points if fits(point) else refused).append(point)
    return points, refused


def device(line: str) -> str | None:
    found = re.match(r"^(X\S+)\s", line, re.I)
    return found[1].upper() if found else None


def parametrised(schematic: str, name: str = CELL) -> str:
    """The cell's schematic with the swept widths turned into parameters, and diffusion areas and wiring added."""
    body = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", schematic, re.M | re.S | re.I)
    if not body:
        raise SpiceError(f"no .subckt {name} in the schematic")
    missing = set(SWEPT) - {device(line) for line in body[0].splitlines()}
    if missing:
        raise SpiceError(f"{name} has no {', '.join(sorted(missing))}")
    lines = []
    for line in body[0].splitlines():
        if device(line):
            if device(line) in SWEPT:
                line = re.sub(r"\bw=\S+", f"w={{{SWEPT[device(line)]}}}", line)
            line = with_diffusion(line, DRAIN_LENGTH, SOURCE_LENGTH)
        elif re.match(r"^\.ends", line, re.I):
            lines += wiring(WIRING_FF)
        lines.append(line)
    return "\n".join(lines)


def buffered(subckt: str) -> str:
    """The same flip-flop clocked through two inverters (CLK -> clkb -> clkp), its clocked gates on clkb and clkp."""
    lines = []
    for line in subckt.splitlines():
        fields = line.split()
        if re.match(rf"^\.subckt\s+{CELL}\b", line, re.I):
            line = line.replace(CELL, BUFFERED, 1)
        elif device(line) in CLOCKED and fields[2] == "CLK":
            line = " ".join(fields[:2] + ["clkp"] + fields[3:])
        elif device(line) in ("XMN1", "XMP1"):
            lines.append(line)
            line = " ".join([f"{fields[0]}B", "clkp", "clkb"] + fields[3:])
        elif re.match(r"^\.ends", line, re.I):
            lines += [f"cwire_{net} {net} VGND {value}f" for net, value in BUFFER_WIRING_FF.items()]
        lines.append(line)
    return "\n".join(lines)


def clock_source(vdd: float) -> str:
    ramp = SLEW_PS / 0.6 / 1000
    points = [(0.0, 0.0)]
    for index in range(EDGES):
        start, fall = edge(index), edge(index) + PERIOD_NS / 2
        points += [(start, 0.0), (start + ramp, vdd), (fall, vdd), (fall + ramp, 0.0)]
    return "pwl(" + " ".join(f"{time:.5f}n {value:g}" for time, value in points) + ")"


def measures(vdd: float) -> list[str]:
    half, low, high = f"{vdd / 2:g}", f"{0.2 * vdd:g}", f"{0.8 * vdd:g}"
    first, last = WINDOW_EDGES
    nth = first // 2 + 1  # Q rises on even edges and falls on odd ones

    # sample Q before each edge
    lines = [f"meas tran level{index} find v(q) at={edge(index) - 0.5:g}n" for index in range(EDGES + 1)]
    lines.append("let misses = 0")
    for index in range(EDGES + 1):
        lines.append(f"let misses = misses + (abs(level{index} - {vdd if index % 2 else 0:g}) gt {LEVEL_TOLERANCE * vdd:g})")

    # time the crossings of the window
    crossings = [f"meas tran rise_nth when v(q)={half} rise={EDGES // 2}",
                 f"meas tran rise_last when v(q)={half} rise=last",
                 f"meas tran fall_nth when v(q)={half} fall={EDGES // 2}",
                 f"meas tran fall_last when v(q)={half} fall=last",
                 f"meas tran delay_rise trig v(clk) val={half} rise={first + 1} targ v(q) val={half} rise={nth}",
                 f"meas tran delay_fall trig v(clk) val={half} rise={first + 2} targ v(q) val={half} fall={nth}",
                 f"meas tran slew_rise trig v(q) val={low} rise={nth} targ v(q) val={high} rise={nth}",
                 f"meas tran slew_fall trig v(q) val={high} fall={nth} targ v(q) val={low} fall={nth}",
                 f"meas tran high trig v(q) val={half} rise={nth} targ v(q) val={half} fall={nth}",
                 f"meas tran period trig v(q) val={half} rise={nth} targ v(q) val={half} rise={nth + 1}"]
    # A failed measurement prints an error, which fails the whole run, so crossings are timed only once Q has
    # been seen to toggle.
    lines += ["if misses eq 0", *crossings, "else", *[f"let {name} = 0" for name in CROSSINGS], "end"]

    # integrate supply and clock charge
    lines.append(f"meas tran q_supply integ i(vpwr) from={edge(first) - 2.5:g}n to={edge(last) - 2.5:g}n")
    for index in range(first, last):
        lines.append(f"meas tran q_clock{index} integ i(vclk) from={edge(index):g}n to={edge(index) + PERIOD_NS / 2:g}n")
    lines.append("let q_clock = " + " + ".join(f"q_clock{index}" for index in range(first, last)))

    # average leakage at the end of each static half
    quiet = []
    for index in range(*LEAK_EDGES):
        quiet += [edge(index) + PERIOD_NS / 2, edge(index + 1)]
    for number, stop in enumerate(quiet):
        lines.append(f"meas tran leak{number} avg i(vpwr) from={stop - 2:g}n to={stop:g}n")
    lines.append("let leak = (" + " + ".join(f"leak{number}" for number in range(len(quiet))) + f") / {len(quiet)}")
    return lines


def deck(subckt: str, points: list[Point], corner_name: str, models: Path, name: str = CELL, load_ff: float = LOAD_FF) -> str:
    where = corner(corner_name)
    vdd, ramp = where.vdd, SLEW_PS / 0.6 / 1000
    end = edge(EDGES) + 0.5
    first = points[0]
    body = [f"* {name} sweep at {corner_name}",
            f".lib {models} {where.process}",
            f".temp {where.temp}",
            ".param " + " ".join(f"{size}={getattr(first, size)}" for size in SIZES),
            subckt,
            f"vpwr vpwr 0 {vdd}",
            "vgnd vgnd 0 0",
            f"vclk clk 0 {clock_source(vdd)}",
            f"vreset reset_b 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + ramp:.5f}n {vdd})",
            f"xdut clk reset_b vgnd vgnd vpwr vpwr q {name}",
            f"cload q 0 {load_ff}f",
            f".tran {STEP_PS}p {end}n",
            ".control",
            "set num_threads=1"]
    echoed = " ".join(f"{figure}=$&{figure}" for figure in LEVELS + CROSSINGS + CHARGES)
    for point in points:
        sizes = " ".join(f"{size}={getattr(point, size)}" for size in SIZES)
        body += [f"alterparam {size}={getattr(point, size)}" for size in SIZES]
        body += ["reset", f"tran {STEP_PS}p {end}n", *measures(vdd), f"echo {MARK} {sizes} {echoed}"]
    body += ["quit", ".endc", ".end", ""]
    return "\n".join(body)


def divides(record: dict, vdd: float) -> bool:
    """Q low before the first edge and toggled before each later one, with one rise or fall between samples."""
    for index, name in enumerate(LEVELS):
        if abs(record[name] - (vdd if index % 2 else 0.0)) > LEVEL_TOLERANCE * vdd:
            return False
    return record["rise_nth"] == record["rise_last"] > 0 and record["fall_nth"] == record["fall_last"] > 0


def energy_fj(record: dict, vdd: float) -> float:
    """Mean energy per output transition over the window, less leakage, with the charge CLK delivers over its
    high-going halves.

    ngspice gives a source's current flowing into its positive node, so charge drawn from a supply is negative.
    """
    leakage = -record["leak"] * window_ns() * 1e-9
    supply = -record["q_supply"] - leakage
    driver = max(0.0, -record["q_clock"])
    return vdd * (supply + driver) / (WINDOW_EDGES[1] - WINDOW_EDGES[0]) * 1e15


def figures(record: dict, vdd: float) -> dict:
    missing = [name for name in LEVELS + CROSSINGS + CHARGES if name not in record]
    if missing:
        raise SpiceError(f"record lacks {', '.join(missing)}")
    good = divides(record, vdd)
    return {"divides": good,
            "energy": energy_fj(record, vdd),
            "delay_rise": record["delay_rise"] * 1e12 if good else None,
            "delay_fall": record["delay_fall"] * 1e12 if good else None,
            "slew": max(record["slew_rise"], record["slew_fall"]) * 1e12 if good else None,
            "duty": 100 * record["high"] / record["period"] if good else None}


def simulate(subckt: str, points: list[Point], corner_name: str, folder: Path, name: str = CELL) -> list[dict]:
    records = marked(run(deck(subckt, points, corner_name, models_path(), name=name), folder))
    if len(records) != len(points):
        raise SpiceError(f"{corner_name}: {len(records)} records for {len(points)} points")
    results = []
    for point, record in zip(points, records):
        if tuple(getattr(point, size) for size in SIZES) != tuple(record.get(size) for size in SIZES):
            raise SpiceError(f"{corner_name}: record out of order at {point}")
        results.append(figures(record, corner(corner_name).vdd))
    return results


def both_corners(subckt: str, points: list[Point], folder: Path, name: str = CELL) -> dict[str, list[dict]]:
    """Run tt and ss side by side, each in its own single-threaded ngspice process."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {corner_name: pool.submit(simulate, subckt, points, corner_name, folder / corner_name, name) for corner_name in ("tt", "ss")}
        return {corner_name: job.result() for corner_name, job in jobs.items()}


def schematic() -> str:
    return parametrised((ROOT / "cells" / "spice" / f"{CELL}.spice").read_text())


def sweep(folder: Path, points: list[Point]) -> list[dict]:
    print(f"div2 sweep: {len(points)} points at tt and ss", flush=True)
    results = both_corners(schematic(), points, folder)
    return [{"point": point, "tt": results["tt"][index], "ss": results["ss"][index]} for index, point in enumerate(points)]


def compare_styles(folder: Path, point: Point) -> dict:
    print("div2 sweep: chosen sizes with a two-inverter clock buffer at tt and ss", flush=True)
    results = both_corners(buffered(schematic()), [point], folder, BUFFERED)
    return {corner_name: results[corner_name][0] for corner_name in results}


def faults(row: dict) -> list[str]:
    found = []
    for corner_name in ("tt", "ss"):
        result = row[corner_name]
        if not result["divides"]:
            found.append(f"{corner_name} fails")
            continue
        if result["slew"] > SLEW_LIMITS[corner_name]:
            found.append(f"{corner_name} slew")
        if not DUTY_LIMITS[0] <= result["duty"] <= DUTY_LIMITS[1]:
            found.append(f"{corner_name} duty")
        elif not DUTY_KEPT[0] <= result["duty"] <= DUTY_KEPT[1]:
            found.append(f"{corner_name} duty margin")
    return found


def pick(rows: list[dict]) -> dict | None:
    kept = [row for row in rows if not faults(row)]
    return min(kept, key=lambda row: row["tt"]["energy"]) if kept else None


def best_duty(rows: list[dict]) -> dict | None:
    """The point whose ss duty is nearest 50 %, among those that divide at both corners."""
    dividing = [row for row in rows if row["tt"]["divides"] and row["ss"]["divides"]]
    return min(dividing, key=lambda row: abs(row["ss"]["duty"] - 50.0)) if dividing else None


def sizes_text(point: Point) -> str:
    return ", ".join(f"{name} {value:g}" for name, value in point.size().items()) + " um"


def shown(value: float | None, form: str) -> str:
    return "n/a" if value is None else format(value, form)


def list_table(title: str, head: list[str], body: list[list[str]]) -> list[str]:
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [head] + body:
        lines.append("   * - " + "\n     - ".join(cells))
    return lines + [""]


def table(rows: list[dict], chosen: dict | None, styles: dict | None, command: str, refused: int = 0) -> str:
    head = ["Wn clkb (um)", "Wp clkb (um)", "Wp slave in (um)", "Wn NAND (um)", "Wn Q (um)", "Wp Q (um)", "energy (fJ)", "CLK-Q rise (ps)",
            "CLK-Q fall (ps)", "slew (ps)", "ss slew (ps)", "duty (%)", "ss duty (%)", "verdict"]
    body = []
    for row in rows:
        point, tt, ss = row["point"], row["tt"], row["ss"]
        verdict = ", ".join(faults(row)) or ("chosen" if row is chosen else "kept")
        body.append([f"{value:g}" for value in point.size().values()]
                    + [f"{tt['energy']:.2f}", shown(tt["delay_rise"], ".1f"), shown(tt["delay_fall"], ".1f"), shown(tt["slew"], ".0f"),
                       shown(ss["slew"], ".0f"), shown(tt["duty"], ".2f"), shown(ss["duty"], ".2f"), verdict])
    kept = sum(not faults(row) for row in rows)
    lines = [f".. Generated by {command}; do not edit.", "",
             f"Of {len(rows) + refused} combinations of widths the layout generator refuses {refused}, which are not simulated. "
             f"{len(rows)} points are simulated and {kept} are kept.", ""]
    lines += list_table("Sweep at tt, with the slew and duty at ss", head, body)
    if chosen and styles:
        head = ["Clock", "Corner", "energy (fJ)", "CLK-Q rise (ps)", "CLK-Q fall (ps)", "slew (ps)", "duty (%)"]
        body = []
        for label, results in (("one inverter", chosen), ("two-inverter buffer", styles)):
            for corner_name in ("tt", "ss"):
                result = results[corner_name]
                body.append([label, corner_name, f"{result['energy']:.2f}", shown(result["delay_rise"], ".1f"),
                             shown(result["delay_fall"], ".1f"), shown(result["slew"], ".0f"), shown(result["duty"], ".2f")])
        lines += list_table("Chosen sizes with each clock style", head, body)
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Sweep the divide-by-2 cell's clock, slave, NAND and output widths on its schematic.")
    parser.add_argument("--out", default="doc/div2_sweep.rst", help="tables to write")
    parser.add_argument("--work", default="build/studies/div2_sweep", help="run folder")
    args = parser.parse_args(argv)
    work = Path(args.work)

    # leave out what the layout can't hold
    points, refused = grid()
    print(f"div2 sweep: the layout holds {len(points)} of {len(points) + len(refused)} points", flush=True)

    # sweep, pick, then compare clock styles
    try:
        rows = sweep(work, points)
        chosen = pick(rows)
        styles = compare_styles(work / "buffered", chosen["point"]) if chosen else None
    except SpiceError as error:
        print(f"div2 sweep: {error}", file=sys.stderr)
        return 1

    # write the tables
    Path(args.out).write_text(table(rows, chosen, styles, "python -m mesa_clk.studies.div2_sweep", len(refused)))
    print(f"wrote {args.out}")
    print(f"div2 sweep: {sum(not faults(row) for row in rows)} of {len(rows)} points kept", flush=True)

    # report the nearest miss when nothing is kept
    if not chosen:
        print("div2 sweep: no point is kept", file=sys.stderr)
        best = best_duty(rows)
        if best:
            print(f"div2 sweep: best ss duty {best['ss']['duty']:.2f} % at {sizes_text(best['point'])}", file=sys.stderr)
        return 1
    print(f"div2 sweep: chose {sizes_text(chosen['point'])} at {chosen['tt']['energy']:.2f} fJ per transition (tt)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
