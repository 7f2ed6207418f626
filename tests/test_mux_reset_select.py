"""Clock mux: S changing at the release of RESET_B"""

import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import pytest
from conftest import extract_afresh

from mesa_clk.studies.spice import corner, models_path, run

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from duty_crossings import WaveformError, crossings, read_waveform  # noqa: E402
from glitch_pulses import Pulse, shortest  # noqa: E402

MUX = "mesa_clk__mux2_1"
DIVIDER = "mesa_clk__div2_1"
DELAY = "mesa_clk__delay_1"
CELLS = [MUX, DIVIDER, DELAY]
CLOCK_BUFFER = "sky130_fd_sc_hd__buf_2"
CONTROL_BUFFER = "sky130_fd_sc_hd__buf_1"
KIT_NETLIST = Path("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
FOLDER = ROOT / "build" / "mux_reset_select"
CORNERS = ["tt", "ss"]
SPICE_TIMEOUT = 3600

# stimulus, in s at the buffer inputs
RAMP = 50e-12 / 0.6
RELEASE = 20e-9
A0_PERIOD = 10e-9
A1_PERIOD = 7.88e-9
A0_FALL = RELEASE + 65e-12
A1_FALL = RELEASE + 657e-12
OFFSETS = list(range(-300, 301, 25))  # ps from the release to the rise of S
LOAD = "5f"
STOP = 100e-9

# Cap the step at 20 ps, which leaves four samples on an 83 ps input ramp. On the extracted mux at
# +100 ps this put every crossing of X and of the enables within 2.2 ps of a run capped at 5 ps at tt
# (0.6 ps at ss), where a 50 ps cap gave 5.8 ps.
STEP = 20e-12

# limits
HALF_PERIOD = min(A0_PERIOD, A1_PERIOD) / 2
HIGH_TIME = max(A0_PERIOD, A1_PERIOD) / 2
SHORTEST_SHARE = 0.9
LONGEST_SHARE = 1.1
ENABLE_SHARE = 0.9
LEAST_PULSES = 3
END_TOLERANCE = 1e-12


class NetlistError(ValueError):
    """A netlist lacks a subcircuit, or an instance does not match its pins."""


@dataclass
class Figures:
    offset: int
    high_pulses: int = 0
    shortest: Pulse | None = None
    longest: Pulse | None = None
    overlaps: list[tuple[float, float]] = field(default_factory=list)

    @property
    def shortest_ratio(self) -> float:
        return self.shortest.width / HALF_PERIOD

    @property
    def longest_ratio(self) -> float:
        return self.longest.width / HIGH_TIME


def ns(moment: float) -> str:
    return f"{moment * 1e9:.3f} ns"


def label(offset: int) -> str:
    return f"{offset:+d} ps"


def tag(offset: int) -> str:
    return f"minus{-offset:03d}" if offset < 0 else f"plus{offset:03d}"


# waveforms of one instance

def covered(path: Path, stop: float) -> tuple[list[float], list[float]]:
    times, values = read_waveform(path)
    if times[0] > END_TOLERANCE or times[-1] < stop - END_TOLERANCE:
        raise WaveformError(f"{path}: runs from {ns(times[0])} to {ns(times[-1])}, not over the whole run "
                            f"from 0 to {ns(stop)}")
    return times, values


def x_pulses(times: list[float], values: list[float], vdd: float, release: float) -> list[Pulse]:
    """Complete high and low pulses of X between crossings of VDD/2 after the release."""
    rising, falling = crossings(times, values, vdd / 2)
    edges = sorted([(moment, "high") for moment in rising] + [(moment, "low") for moment in falling],
                   key=lambda edge: edge[0])
    edges = [edge for edge in edges if edge[0] >= release]
    return [Pulse(start, end, level) for (start, level), (end, _) in zip(edges, edges[1:])]


def longest(found: list[Pulse]) -> Pulse:
    return max(found, key=lambda pulse: pulse.width)


def on_spans(times: list[float], values: list[float], level: float) -> list[tuple[float, float]]:
    """Spans in which an active-low enable sits below level."""
    rising, falling = crossings(times, values, level)
    changes = sorted([(moment, False) for moment in rising] + [(moment, True) for moment in falling])
    spans, start = [], times[0] if values[0] < level else None
    for moment, on in changes:
        if on:
            start = moment
        elif start is not None:
            spans.append((start, moment))
            start = None
    if start is not None:
        spans.append((start, times[-1]))
    return spans


def overlaps(first: list[tuple[float, float]], second: list[tuple[float, float]], release: float) -> list[tuple[float, float]]:
    found = []
    for first_start, first_end in first:
        for second_start, second_end in second:
            start, end = max(first_start, second_start, release), min(first_end, second_end)
            if start < end:
                found.append((start, end))
    return sorted(found)


def judge(folder: Path, offset: int, vdd: float, release: float = RELEASE, stop: float = STOP) -> tuple[Figures, list[str]]:
    """Figures of one instance, and every limit that it misses."""
    name = tag(offset)
    x = covered(folder / f"{name}_x.txt", stop)
    enables = [covered(folder / f"{name}_{net}.txt", stop) for net in ("en0b", "en1b")]
    figures, misses = Figures(offset), []

    # count whole pulses
    found = x_pulses(*x, vdd, release)
    high = [pulse for pulse in found if pulse.level == "high"]
    figures.high_pulses = len(high)
    if len(high) < LEAST_PULSES:
        misses.append(f"X shows {len(high)} whole high pulses after the release, fewer than {LEAST_PULSES}")

    # shortest pulse and longest high pulse
    if found:
        figures.shortest = shortest(found)
        if figures.shortest_ratio < SHORTEST_SHARE:
            pulse = figures.shortest
            misses.append(f"X {pulse.level} pulse from {ns(pulse.start)} to {ns(pulse.end)} is {ns(pulse.width)}, "
                          f"{figures.shortest_ratio:.4f} of the {ns(HALF_PERIOD)} half period, under {SHORTEST_SHARE}")
    if high:
        figures.longest = longest(high)
        if figures.longest_ratio > LONGEST_SHARE:
            pulse = figures.longest
            misses.append(f"X high pulse from {ns(pulse.start)} to {ns(pulse.end)} is {ns(pulse.width)}, "
                          f"{figures.longest_ratio:.4f} of the {ns(HIGH_TIME)} high time, over {LONGEST_SHARE}")

    # find both enables on
    level = ENABLE_SHARE * vdd
    figures.overlaps = overlaps(*(on_spans(*enable, level) for enable in enables), release)
    for start, end in figures.overlaps:
        misses.append(f"en0 and en1 both on from {ns(start)} to {ns(end)} ({ns(end - start)})")
    return figures, misses


def describe(figures: Figures) -> str:
    text = f"{label(figures.offset)}: {figures.high_pulses} high pulses"
    if figures.shortest:
        pulse = figures.shortest
        text += (f", shortest {pulse.level} {ns(pulse.width)} from {ns(pulse.start)} "
                 f"(ratio {figures.shortest_ratio:.4f})")
    if figures.longest:
        pulse = figures.longest
        text += f", longest high {ns(pulse.width)} from {ns(pulse.start)} (ratio {figures.longest_ratio:.4f})"
    spans = [f"{ns(start)} to {ns(end)} ({ns(end - start)})" for start, end in figures.overlaps]
    return text + ", enables both on " + (", ".join(spans) if spans else "never")


# netlists and deck

def ports(netlist: Path, cell: str) -> list[str]:
    """Pins of a subcircuit, in the order of its .subckt line."""
    if not netlist.is_file():
        raise NetlistError(f"{netlist}: no such netlist")
    text = re.sub(r"\n\+", " ", netlist.read_text())
    found = re.findall(rf"^\.subckt\s+{re.escape(cell)}[ \t]+([^\n]*)$", text, re.M | re.I)
    if len(found) != 1:
        raise NetlistError(f"{netlist}: {len(found)} subcircuits {cell}, where one was expected")
    pins = [word for word in found[0].split() if "=" not in word and word.lower() != "params:"]
    if not pins:
        raise NetlistError(f"{netlist}: subcircuit {cell} has no pins")
    return pins


def instance(name: str, cell: str, pins: list[str], nets: dict[str, str]) -> str:
    """An instance line with its nets given by pin name."""
    nets = {pin.upper(): net for pin, net in nets.items()}
    unknown = sorted(set(nets) - {pin.upper() for pin in pins})
    missing = [pin for pin in pins if pin.upper() not in nets]
    if unknown or missing:
        raise NetlistError(f"{name}: {cell} has pins {' '.join(pins)}; "
                           f"unknown {', '.join(unknown) or 'none'}, unconnected {', '.join(missing) or 'none'}")
    return " ".join([name, *(nets[pin.upper()] for pin in pins), cell])


def kit_netlist() -> Path:
    return models_path().parents[2] / KIT_NETLIST


def spice_time(moment: float) -> str:
    return f"{moment * 1e9:.6f}n"


def clock(period: float, fall: float) -> str:
    # Start high, so that the first edge falls at a whole number of periods before the given fall.
    first = fall % period
    return (f"pulse({{vdd}} 0 {spice_time(first - RAMP / 2)} {spice_time(RAMP)} {spice_time(RAMP)} "
            f"{spice_time(period / 2 - RAMP)} {spice_time(period)})")


def step(moment: float) -> str:
    return f"pwl(0 0 {spice_time(moment - RAMP / 2)} 0 {spice_time(moment + RAMP / 2)} {{vdd}})"


def deck(corner_name: str, netlists: dict[str, Path]) -> str:
    where = corner(corner_name)
    kit = kit_netlist()
    pins = {cell: ports(netlists[cell], cell) for cell in CELLS}
    pins |= {cell: ports(kit, cell) for cell in (CLOCK_BUFFER, CONTROL_BUFFER)}
    supplies = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}

    # The deck holds no resistor or capacitor of the kit, so the process section alone sets the corner.
    # Solve with KLU. On one instance it gave the same crossings as Sparse, and it ran the first 5 ns
    # of this deck 1.8 times as fast.
    lines = [f"* {MUX}: S changing at the release of RESET_B, {len(OFFSETS)} offsets at {corner_name}",
             f".lib {models_path()} {where.process}", f".param vdd={where.vdd}", f".temp {where.temp}", ".options klu",
             f".include {kit}", *(f".include {Path(netlists[cell]).resolve()}" for cell in CELLS), "",
             "vpwr vpwr 0 {vdd}", "vgnd vgnd 0 0",
             f"va0 a0_source 0 {clock(A0_PERIOD, A0_FALL)}",
             f"va1 a1_source 0 {clock(A1_PERIOD, A1_FALL)}",
             f"vreset reset_source 0 {step(RELEASE)}"]

    # add a mux for each offset, with its own buffers and loads
    for offset in OFFSETS:
        name = tag(offset)
        drives = [("a0", CLOCK_BUFFER, "a0_source"), ("a1", CLOCK_BUFFER, "a1_source"),
                  ("reset_b", CONTROL_BUFFER, "reset_source"), ("s", CONTROL_BUFFER, f"select_source_{name}")]
        lines += ["", f"* S rises {label(offset)} from the release",
                  f"vs_{name} select_source_{name} 0 {step(RELEASE + offset * 1e-12)}"]
        for net, cell, source in drives:
            lines.append(instance(f"xbuffer_{net}_{name}", cell, pins[cell], supplies | {"A": source, "X": f"{net}_{name}"}))
        lines += [
            instance(f"xmux_{name}", MUX, pins[MUX], supplies | {"A0": f"a0_{name}", "A1": f"a1_{name}", "S": f"s_{name}",
                                                                  "RESET_B": f"reset_b_{name}", "X": f"x_{name}"}),
            instance(f"xdivider_{name}", DIVIDER, pins[DIVIDER], supplies | {"CLK": f"x_{name}", "RESET_B": f"reset_b_{name}",
                                                                              "Q": f"divided_{name}"}),
            instance(f"xdelay_{name}", DELAY, pins[DELAY], supplies | {"A": f"x_{name}", "X": f"delayed_{name}"}),
            f"cload_{name} x_{name} 0 {LOAD}"]

    # keep only the vectors that are written out
    probes = [(f"{tag(offset)}_{net}", node) for offset in OFFSETS
              for net, node in (("x", f"x_{tag(offset)}"), ("en0b", f"xmux_{tag(offset)}.en0b"),
                                ("en1b", f"xmux_{tag(offset)}.en1b"))]
    saves = [f"wrdata {name}.txt v({node})" for name, node in probes]
    lines += ["", ".save " + " ".join(f"v({node})" for _, node in probes)]
    lines += ["", f".tran 1p {spice_time(STOP)} 0 {spice_time(STEP)}", "", ".control",
              "* Print times to 12 digits, since fewer can print two steps near a breakpoint alike.",
              "set numdgt=12", "run", *saves, "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# stand-in waveforms

VDD = 1.8
EDGE = 50e-12
STAND_IN_PULSES = [(30e-9 + 7.88e-9 * index, 33.94e-9 + 7.88e-9 * index) for index in range(6)]


def x_wave(highs: list[tuple[float, float]]) -> list[tuple[float, float]]:
    """X low, with straight edges centred on the given rises and falls."""
    points = [(0.0, 0.0)]
    for rise, fall in highs:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    return points + [(STOP, 0.0)]


def enable_wave(spans: list[tuple[float, float]], level: float = ENABLE_SHARE * VDD) -> list[tuple[float, float]]:
    """An en_b at VDD that crosses level exactly at the start and end of each on span."""
    share = (VDD - level) / VDD
    points = [(0.0, VDD)]
    for start, end in spans:
        points += [(start - share * EDGE, VDD), (start + (1 - share) * EDGE, 0.0)]
        if end >= STOP:
            return points + [(STOP, 0.0)]
        points += [(end - (1 - share) * EDGE, 0.0), (end + share * EDGE, VDD)]
    return points + [(STOP, VDD)]


def write(path: Path, points: list[tuple[float, float]]) -> Path:
    path.write_text("".join(f" {moment:.12e}  {value:.12e} \n" for moment, value in points))
    return path


def stand_in(folder: Path, offset: int = 100, highs=STAND_IN_PULSES, en0=(), en1=((27e-9, STOP),)) -> Path:
    name = tag(offset)
    write(folder / f"{name}_x.txt", x_wave(list(highs)))
    write(folder / f"{name}_en0b.txt", enable_wave(list(en0)))
    write(folder / f"{name}_en1b.txt", enable_wave(list(en1)))
    return folder


def widened(index: int, width: float) -> list[tuple[float, float]]:
    """The stand-in train with one high pulse set to width from its rise."""
    return [(rise, rise + width) if number == index else (rise, fall)
            for number, (rise, fall) in enumerate(STAND_IN_PULSES)]


def shifted(gap: float) -> list[tuple[float, float]]:
    """The stand-in train with the low pulse after the second high pulse set to gap."""
    first, second = STAND_IN_PULSES[:2], STAND_IN_PULSES[2:]
    move = second[0][0] - (first[-1][1] + gap)
    return first + [(rise - move, fall - move) for rise, fall in second]


def test_stand_in_passes(tmp_path):
    figures, misses = judge(stand_in(tmp_path), 100, VDD)
    print(describe(figures))
    assert not misses
    assert figures.high_pulses == 6
    assert figures.shortest.width == pytest.approx(3.94e-9, abs=1e-15)


# limits, just inside and just past

@pytest.mark.parametrize("margin, passes", [(1e-12, True), (-1e-12, False)])
@pytest.mark.parametrize("level", ["high", "low"])
def test_shortest_pulse_limit(tmp_path, margin, passes, level):
    width = SHORTEST_SHARE * HALF_PERIOD + margin
    highs = widened(2, width) if level == "high" else shifted(width)
    figures, misses = judge(stand_in(tmp_path, highs=highs), 100, VDD)
    print(describe(figures), misses)
    assert figures.shortest.level == level
    assert figures.shortest.width == pytest.approx(width, abs=1e-15)
    assert not misses if passes else misses == [
        f"X {level} pulse from {ns(figures.shortest.start)} to {ns(figures.shortest.end)} is 3.545 ns, "
        f"0.8997 of the 3.940 ns half period, under 0.9"]


@pytest.mark.parametrize("margin, passes", [(-1e-12, True), (1e-12, False)])
def test_longest_pulse_limit(tmp_path, margin, passes):
    width = LONGEST_SHARE * HIGH_TIME + margin
    figures, misses = judge(stand_in(tmp_path, highs=widened(5, width)), 100, VDD)
    print(describe(figures), misses)
    assert figures.longest.width == pytest.approx(width, abs=1e-15)
    assert not misses if passes else misses == [
        "X high pulse from 69.400 ns to 74.901 ns is 5.501 ns, 1.1002 of the 5.000 ns high time, over 1.1"]


@pytest.mark.parametrize("dip, passes", [(0.01, True), (-0.01, False)])
def test_enable_threshold(tmp_path, dip, passes):
    # en0b dips for 1 ns while en1 is on, to just above or just below 0.9 VDD
    en0b = [(0.0, VDD), (40e-9, VDD), (40.5e-9, ENABLE_SHARE * VDD + dip), (41e-9, VDD), (STOP, VDD)]
    stand_in(tmp_path)
    write(tmp_path / f"{tag(100)}_en0b.txt", en0b)
    figures, misses = judge(tmp_path, 100, VDD)
    print(describe(figures), misses)
    assert not misses if passes else len(misses) == 1 and misses[0].startswith("en0 and en1 both on from 40.4")


@pytest.mark.parametrize("gap, passes", [(3e-12, True), (-3e-12, False)])
def test_handover_overlap(tmp_path, gap, passes):
    # en0 hands over to en1 at 27 ns, 3 ps apart or 3 ps overlapped
    figures, misses = judge(stand_in(tmp_path, en0=[(21e-9, 27e-9)], en1=[(27e-9 + gap, STOP)]), 100, VDD)
    print(describe(figures), misses)
    if passes:
        assert not misses and not figures.overlaps
    else:
        assert figures.overlaps == [pytest.approx((26.997e-9, 27e-9), abs=1e-16)]
        assert misses == ["en0 and en1 both on from 26.997 ns to 27.000 ns (0.003 ns)"]


def test_overlap_before_the_release_is_not_judged(tmp_path):
    figures, misses = judge(stand_in(tmp_path, en0=[(5e-9, 15e-9)], en1=[(10e-9, STOP)]), 100, VDD)
    assert not misses and not figures.overlaps


@pytest.mark.parametrize("count, passes", [(LEAST_PULSES, True), (LEAST_PULSES - 1, False)])
def test_least_pulse_count(tmp_path, count, passes):
    figures, misses = judge(stand_in(tmp_path, highs=STAND_IN_PULSES[:count]), 100, VDD)
    print(describe(figures), misses)
    assert not misses if passes else misses == ["X shows 2 whole high pulses after the release, fewer than 3"]


def test_dead_x_fails(tmp_path):
    figures, misses = judge(stand_in(tmp_path, highs=[]), 100, VDD)
    print(describe(figures), misses)
    assert misses == ["X shows 0 whole high pulses after the release, fewer than 3"]
    assert figures.shortest is None and figures.longest is None


# least and greatest, in both orders

@pytest.mark.parametrize("widths", [(3.6e-9, 3.7e-9), (3.7e-9, 3.6e-9)])
def test_shortest_pulse_is_picked(tmp_path, widths):
    highs = widened(1, widths[0])
    highs[3] = (highs[3][0], highs[3][0] + widths[1])
    figures, _ = judge(stand_in(tmp_path, highs=highs), 100, VDD)
    assert figures.shortest.width == pytest.approx(3.6e-9, abs=1e-15)
    assert figures.shortest.start == pytest.approx(highs[1 if widths[0] < widths[1] else 3][0], abs=1e-15)


@pytest.mark.parametrize("widths", [(5.2e-9, 5.3e-9), (5.3e-9, 5.2e-9)])
def test_longest_pulse_is_picked(tmp_path, widths):
    highs = widened(1, widths[0])
    highs[4] = (highs[4][0], highs[4][0] + widths[1])
    figures, _ = judge(stand_in(tmp_path, highs=highs), 100, VDD)
    assert figures.longest.width == pytest.approx(5.3e-9, abs=1e-15)
    assert figures.longest.start == pytest.approx(highs[1 if widths[0] > widths[1] else 4][0], abs=1e-15)


def test_every_overlap_is_reported(tmp_path):
    figures, misses = judge(stand_in(tmp_path, en0=[(30e-9, 31e-9), (40e-9, 42e-9)]), 100, VDD)
    assert [round(end - start, 12) for start, end in figures.overlaps] == [1e-9, 2e-9]
    assert len(misses) == 2


# missing, garbled and short input

@pytest.mark.parametrize("net", ["x", "en0b", "en1b"])
def test_missing_waveform_fails(tmp_path, net):
    (stand_in(tmp_path) / f"{tag(100)}_{net}.txt").unlink()
    with pytest.raises(WaveformError, match="no such waveform file"):
        judge(tmp_path, 100, VDD)


def test_garbled_waveform_fails(tmp_path):
    (stand_in(tmp_path) / f"{tag(100)}_en1b.txt").write_text(" 0.0  1.8 \n 1.0e-9  high \n")
    with pytest.raises(WaveformError, match=r"plus100_en1b.txt:2: unreadable number"):
        judge(tmp_path, 100, VDD)


@pytest.mark.parametrize("net", ["x", "en0b", "en1b"])
def test_waveform_that_stops_early_fails(tmp_path, net):
    path = stand_in(tmp_path) / f"{tag(100)}_{net}.txt"
    points = [(moment, value) for moment, value in zip(*read_waveform(path)) if moment < 60e-9]
    write(path, points + [(60e-9, points[-1][1])])
    with pytest.raises(WaveformError, match=r"runs from 0.000 ns to 60.000 ns, not over the whole run from 0 to 100.000 ns"):
        judge(tmp_path, 100, VDD)


# netlists and deck

def test_ports_follow_the_subckt_line(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other A X\n.ends\n.subckt cell B A\n+ VGND VPWR X\nX0 A B VGND VGND n w=1\n.ends\n")
    assert ports(netlist, "cell") == ["B", "A", "VGND", "VPWR", "X"]
    with pytest.raises(NetlistError, match="0 subcircuits absent"):
        ports(netlist, "absent")
    with pytest.raises(NetlistError, match="no such netlist"):
        ports(tmp_path / "none.spice", "cell")


def test_kit_buffers_are_not_confused_with_wider_ones(tmp_path):
    netlist = tmp_path / "kit.spice"
    netlist.write_text(f".subckt {CONTROL_BUFFER}2 X A VGND VNB VPB VPWR\n.ends\n"
                       f".subckt {CONTROL_BUFFER} A VGND VNB VPB VPWR X\n.ends\n")
    assert ports(netlist, CONTROL_BUFFER) == ["A", "VGND", "VNB", "VPB", "VPWR", "X"]


def test_instance_connects_by_pin_name():
    line = instance("xcell", "cell", ["B", "A", "X"], {"a": "one", "X": "two", "B": "three"})
    assert line == "xcell three one two cell"
    with pytest.raises(NetlistError, match="unknown Q, unconnected X"):
        instance("xcell", "cell", ["B", "A", "X"], {"A": "one", "B": "three", "Q": "two"})


def test_schematics_hold_the_pins():
    schematics = ROOT / "cells" / "spice"
    assert ports(schematics / f"{MUX}.spice", MUX) == ["A0", "A1", "RESET_B", "S", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert ports(schematics / f"{DIVIDER}.spice", DIVIDER)[:2] == ["CLK", "RESET_B"]


def test_deck_gives_every_offset_its_own_instances():
    text = deck("tt", {cell: ROOT / "cells" / "spice" / f"{cell}.spice" for cell in CELLS})
    lines = text.splitlines()
    for prefix, count in (("xmux_", 25), ("xbuffer_", 100), ("xdivider_", 25), ("xdelay_", 25), ("cload_", 25), ("wrdata", 75)):
        assert sum(line.startswith(prefix) for line in lines) == count, prefix
    assert "xbuffer_s_plus100 select_source_plus100 vgnd vgnd vpwr vpwr s_plus100 sky130_fd_sc_hd__buf_1" in lines
    assert f"xmux_plus100 a0_plus100 a1_plus100 reset_b_plus100 s_plus100 vgnd vgnd vpwr vpwr x_plus100 {MUX}" in lines
    assert "wrdata plus100_en0b.txt v(xmux_plus100.en0b)" in lines


@pytest.mark.parametrize("period, fall", [(A0_PERIOD, A0_FALL), (A1_PERIOD, A1_FALL)])
def test_clocks_fall_where_asked(period, fall):
    fields = re.search(r"pulse\(\{vdd\} 0 (\S+)n (\S+)n \S+n (\S+)n (\S+)n\)", clock(period, fall))
    delay, ramp, width, repeat = (float(value) * 1e-9 for value in fields.groups())
    falls = [delay + ramp / 2 + index * repeat for index in range(10)]
    assert min(abs(moment - fall) for moment in falls) < 2e-15
    assert width + ramp == pytest.approx(period / 2, abs=1e-15)


# the case on the extracted netlists

@pytest.fixture(scope="module")
def extracted() -> dict[str, Path]:
    """Netlists that signoff extracts from the current layout, written afresh under build/mux_reset_select."""
    return extract_afresh(CELLS, FOLDER, "reset select")


@pytest.fixture(scope="module")
def simulated(extracted) -> dict[str, Path]:
    def simulate(corner_name: str) -> tuple[str, Path, float]:
        folder = FOLDER / corner_name
        folder.mkdir(parents=True, exist_ok=True)
        for stale in folder.glob("*.txt"):
            stale.unlink()
        began = time.monotonic()
        run(deck(corner_name, extracted), folder, timeout=SPICE_TIMEOUT)
        return corner_name, folder, time.monotonic() - began

    # run both corners side by side, and report from this thread so that their lines cannot interleave
    print(f"reset select: ngspice at {' and '.join(CORNERS)}, {len(OFFSETS)} instances each", flush=True)
    folders = {}
    with ThreadPoolExecutor(2) as pool:
        for corner_name, folder, seconds in pool.map(simulate, CORNERS):
            print(f"reset select: ngspice at {corner_name} took {seconds:.0f} s", flush=True)
            folders[corner_name] = folder
    return folders


@pytest.mark.parametrize("corner_name", CORNERS)
def test_select_at_release(simulated, corner_name):
    folder, vdd = simulated[corner_name], corner(corner_name).vdd
    misses = []
    for offset in OFFSETS:
        figures, found = judge(folder, offset, vdd)
        print(f"reset select: {corner_name} {describe(figures)}", flush=True)
        misses += [f"{corner_name} {label(offset)}: {miss}" for miss in found]
    assert not misses, "\n".join(misses)
