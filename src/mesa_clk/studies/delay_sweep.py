"""Schematic sweep of the delay cell's long stages"""

import argparse
import itertools
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from mesa_clk.layout.delay import delay
from mesa_clk.views.cells import ROOT

from .spice import MARK, SpiceError, corner, marked, models_path, run, wiring, with_diffusion

CELL = "mesa_clk__delay_1"
LOAD_FF = 5.0
SLEW_PS = 50.0  # 20 % to 80 % of the input ramp
PERIOD_NS = 10.0
WINDOW = (0.45, 0.60)  # ns, the specification's delay window at tt
SLEW_LIMITS = {"tt": 150.0, "ss": 300.0}  # ps, the sizing study's output slew bounds
# The ss models reject an hvt pfet of W = 0.42 at L = 0.5 to 0.6 (BSIM4 parameter check), so no such point is swept.
LONG = [0.5, 0.55, 0.6]
WP_BOTTOM = [0.64, 0.79]
WP_TOP = [0.55, 0.64]
WN_TOP = [0.42, 0.5, 0.54]

# Every device has its drain in an outer contact column (0.265 um long) and its source in the shared
# middle one (0.14 um of 0.28), as the layout draws them.
DRAIN_LENGTH, SOURCE_LENGTH = 0.265, 0.14
# Wiring capacitance of each net in fF, lumped to VGND, from signoff extract of the first layout (L = 0.6, Wp = 0.64).
WIRING_FF = {"n1": 1.0, "n2": 1.0, "n3": 0.7, "X": 0.3}



@dataclass(frozen=True)
class Point:
    long: float
    wp_bottom: float  # stages 1 and 2
    wp_top: float  # stages 3 and 4
    wn_top: float  # stages 3 and 4; stages 1 and 2 keep the least width of 0.42


def fits(point: Point) -> bool:
    """Whether the four-column layout has room for these sizes; the generator itself decides."""
    size = {"long": point.long, "wn_bottom": 0.42, "wp_bottom": point.wp_bottom, "wn_top": point.wn_top, "wp_top": point.wp_top}
    name = f"{CELL}_fit_{point.long:g}_{point.wp_bottom:g}_{point.wp_top:g}_{point.wn_top:g}".replace(".", "p")
    try:
        delay(name, size).component.delete()
    except ValueError:
        return False
    return True


def parametrised(schematic: str, name: str = CELL) -> str:
    """The cell's schematic with its widths and long lengths turned into parameters, and the layout's diffusion
    areas and wiring added."""
    body = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", schematic, re.M | re.S | re.I)
    if not body:
        raise SpiceError(f"no .subckt {name} in the schematic")
    lines = []
    for line in body[0].splitlines():
        if re.match(r"^X\S+\s", line, re.I):
            if "pfet" in line:
                half = "bottom" if re.match(r"^X\S*[12]\s", line, re.I) else "top"
                line = re.sub(r"\bw=\S+", f"w={{wp_{half}}}", line)
            elif "nfet" in line and not re.match(r"^X\S*[12]\s", line, re.I):
                line = re.sub(r"\bw=\S+", "w={wn_top}", line)
            if not re.search(r"\bl=0\.15\b", line):
                line = re.sub(r"\bl=\S+", "l={long}", line)
            line = with_diffusion(line, DRAIN_LENGTH, SOURCE_LENGTH)
        elif re.match(r"^\.ends", line, re.I):
            lines += wiring(WIRING_FF)
        lines.append(line)
    return "\n".join(lines)


def deck(subckt: str, points: list[Point], corner_name: str, models: Path, name: str = CELL, load_ff: float = LOAD_FF) -> str:
    where = corner(corner_name)
    vdd, ramp = where.vdd, SLEW_PS / 0.6 / 1000
    half = PERIOD_NS / 2
    rise_at, fall_at = 1.0, 1.0 + half
    end = 1.0 + PERIOD_NS
    body = [f"* {name} sweep at {corner_name}",
            f".lib {models} {where.process}",
            f".temp {where.temp}",
            f".param long={points[0].long} wp_bottom={points[0].wp_bottom} wp_top={points[0].wp_top} wn_top={points[0].wn_top}",
            subckt,
            f"vpwr vpwr 0 {vdd}",
            "vgnd vgnd 0 0",
            f"va a 0 pwl(0 0 {rise_at}n 0 {rise_at + ramp:.5f}n {vdd} {fall_at}n {vdd} {fall_at + ramp:.5f}n 0 {end + 1}n 0)",
            f"xdut a vgnd vgnd vpwr vpwr x {name}",
            f"cload x 0 {load_ff}f",
            f".tran 1p {end + 0.5}n",
            ".control",
            "set num_threads=1"]
    measures = [f"meas tran rise trig v(a) val={vdd / 2} rise=1 targ v(x) val={vdd / 2} rise=1",
                f"meas tran fall trig v(a) val={vdd / 2} fall=1 targ v(x) val={vdd / 2} fall=1",
                f"meas tran slew_rise trig v(x) val={0.2 * vdd} rise=1 targ v(x) val={0.8 * vdd} rise=1",
                f"meas tran slew_fall trig v(x) val={0.8 * vdd} fall=1 targ v(x) val={0.2 * vdd} fall=1",
                f"meas tran q_supply integ i(vpwr) from={rise_at - 0.5}n to={end - 0.5}n",
                f"meas tran i_high avg i(vpwr) from={fall_at - 1.0}n to={fall_at - 0.5}n",
                f"meas tran i_low avg i(vpwr) from={end - 1.0}n to={end - 0.5}n",
                f"meas tran q_input integ i(va) from={rise_at - 0.2}n to={fall_at - 0.5}n",
                f"meas tran x_end find v(x) at={end - 0.5}n"]
    for point in points:
        body += [f"alterparam long={point.long}", f"alterparam wp_bottom={point.wp_bottom}", f"alterparam wp_top={point.wp_top}",
                 f"alterparam wn_top={point.wn_top}", "reset", f"tran 1p {end + 0.5}n"] + measures
        body.append(f"echo {MARK} long={point.long} wp_bottom={point.wp_bottom} wp_top={point.wp_top} wn_top={point.wn_top} rise=$&rise fall=$&fall slew_rise=$&slew_rise "
                    "slew_fall=$&slew_fall q_supply=$&q_supply i_high=$&i_high i_low=$&i_low q_input=$&q_input x_end=$&x_end")
    body += ["quit", ".endc", ".end", ""]
    return "\n".join(body)


def energy_fj(record: dict, vdd: float, half_ns: float = PERIOD_NS / 2) -> float:
    """Mean energy per output transition over one period, less leakage, with the input's charge on its rising edge.

    ngspice gives a source's current flowing into its positive node, so charge drawn from a supply is negative.
    """
    leakage = -(record["i_high"] + record["i_low"]) * half_ns * 1e-9
    supply = -record["q_supply"] - leakage
    driver = max(0.0, -record["q_input"])
    return vdd * (supply + driver) / 2 * 1e15


def sweep(folder: Path, points: list[Point]) -> list[dict]:
    schematic = (ROOT / "cells" / "spice" / f"{CELL}.spice").read_text()
    subckt, models = parametrised(schematic), models_path()
    rows = {point: {"point": point} for point in points}
    for corner_name in ("tt", "ss"):
        print(f"delay sweep: {len(points)} points at {corner_name}", flush=True)
        records = marked(run(deck(subckt, points, corner_name, models), folder / corner_name))
        if len(records) != len(points):
            raise SpiceError(f"{corner_name}: {len(records)} records for {len(points)} points")
        vdd = corner(corner_name).vdd
        for point, record in zip(points, records):
            if (point.long, point.wp_bottom, point.wp_top, point.wn_top) != tuple(record[key] for key in ("long", "wp_bottom", "wp_top", "wn_top")):
                raise SpiceError(f"{corner_name}: record out of order at {point}")
            rows[point][corner_name] = record | {"energy": energy_fj(record, vdd)}
    return list(rows.values())


def verdict(row: dict) -> str:
    tt, ss = row["tt"], row["ss"]
    faults = []
    if not all(WINDOW[0] <= tt[edge] * 1e9 <= WINDOW[1] for edge in ("rise", "fall")):
        faults.append("delay")
    if max(tt["slew_rise"], tt["slew_fall"]) * 1e12 > SLEW_LIMITS["tt"] or max(ss["slew_rise"], ss["slew_fall"]) * 1e12 > SLEW_LIMITS["ss"]:
        faults.append("slew")
    if abs(ss["x_end"]) > 0.1 * corner("ss").vdd:
        faults.append("ss fails")
    return ", ".join(faults) or "in window"


def table(rows: list[dict], command: str) -> str:
    head = ["L (um)", "Wp 1, 2 (um)", "Wp 3, 4 (um)", "Wn 3, 4 (um)", "rise (ns)", "fall (ns)", "skew (ps)", "slew (ps)", "ss slew (ps)",
            "energy (fJ)", "verdict"]
    lines = [f".. Generated by {command}; do not edit.", "", ".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - " + "\n     - ".join(head))
    for row in rows:
        point, tt, ss = row["point"], row["tt"], row["ss"]
        cells = [f"{point.long:g}", f"{point.wp_bottom:g}", f"{point.wp_top:g}", f"{point.wn_top:g}", f"{tt['rise'] * 1e9:.3f}", f"{tt['fall'] * 1e9:.3f}",
                 f"{abs(tt['rise'] - tt['fall']) * 1e12:.1f}", f"{max(tt['slew_rise'], tt['slew_fall']) * 1e12:.0f}",
                 f"{max(ss['slew_rise'], ss['slew_fall']) * 1e12:.0f}", f"{tt['energy']:.2f}", verdict(row)]
        lines.append("   * - " + "\n     - ".join(cells))
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Sweep the delay cell's long length and widths on its schematic.")
    parser.add_argument("--out", default="doc/delay_sweep.rst", help="table to write")
    parser.add_argument("--work", default="build/studies/delay_sweep", help="run folder")
    args = parser.parse_args(argv)
    points = [point for values in itertools.product(LONG, WP_BOTTOM, WP_TOP, WN_TOP) if fits(point := Point(*values))]
    try:
        rows = sweep(Path(args.work), points)
    except SpiceError as error:
        print(f"delay sweep: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(table(rows, "python -m mesa_clk.studies.delay_sweep"))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
