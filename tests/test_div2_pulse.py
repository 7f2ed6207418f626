"""Minimum pulse widths of the divide-by-2 cell's CLK, from both states of Q, against the committed Liberty

The characterisation page defines the minimum pulse width as the shortest pulse after which Q moves with at most
5 % push-out and ends at its rail. Each case starts from Q low or Q high, long held (set by .ic), just after a reset or
just after a toggle, gives CLK one high or one low pulse of the Liberty's width at the table's first slew, and
compares CLK to Q of the edge that toggles Q with the same edge after a long pulse. The pulse must work from every
start, and a pulse 10 % shorter must fail from at least one.
"""

import itertools
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from mesa_clk.characterise import libread
from mesa_clk.studies.spice import corner, model_cards, run

ROOT = Path(__file__).resolve().parents[1]
CELL = "mesa_clk__div2_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBERTY = {"tt": ROOT / "cells" / "lib" / "mesa_clk__tt_025C_1v80.lib", "ss": ROOT / "cells" / "lib" / "mesa_clk__ss_100C_1v60.lib"}
FOLDER = ROOT / "build" / "div2_pulse"

SLEW = 0.01e-9  # s, 20 % to 80 %: the first index of the pulse table
RAMP = SLEW / 0.6  # s, rail to rail
LOAD = "8.8f"  # the characteriser's constraint load
RELEASE = 1e-9  # RESET_B rises here, Q cleared, except from a long-held start
PRELUDE = 3e-9  # first clock edge of those that toggle Q after the release
SPACING = 3e-9
PULSE = 15e-9  # first edge of the pulse
LONG = 5e-9  # the reference pulse
AFTER = 5e-9  # Q judged at its rail this long after the pulse's second edge
STEP = 2e-12  # s, largest time step: eight steps on a 10 ps slew's 17 ps ramp

PUSH_OUT = 0.05  # the definition's push-out
RESIMULATION = 2e-12  # allowance for the same delay simulated again with another deck and step
RAIL = 0.1  # Q within this share of the swing from its rail
SHORTER = 0.9  # a pulse this share of the Liberty's width must fail from at least one start


class PulseError(RuntimeError):
    """A Liberty file, netlist or waveform can't give a pulse figure."""


# Q before the pulse, and what came before it
STARTS = [(0, "held"), (1, "held"), (0, "reset"), (0, "toggle"), (1, "toggle")]


@dataclass(frozen=True)
class Case:
    corner: str
    high: int  # 1: a high pulse of CLK, whose first edge toggles Q; 0: a low pulse, whose second edge does
    q: int  # Q before the pulse
    history: str  # held: long held, from .ic; reset: after the release of RESET_B; toggle: after a rising CLK edge

    @property
    def name(self) -> str:
        return f"{self.corner}_{'high' if self.high else 'low'}_q{self.q}_{self.history}"

    def describe(self) -> str:
        after = {"held": "long held", "reset": "after a reset", "toggle": "after a toggle"}[self.history]
        return f"{self.corner}, {'high' if self.high else 'low'} pulse of CLK from Q {'high' if self.q else 'low'} {after}"


def liberty_width(path: Path, high: int) -> float:
    """The min_pulse_width of CLK at the first slew, in s: rise_constraint for the high pulse, fall_constraint for
    the low one."""
    if not path.is_file():
        raise PulseError(f"{path} is missing")
    pin = libread.pins(libread.cell(libread.read(path), CELL)).get("CLK")
    if pin is None:
        raise PulseError(f"{path}: {CELL} has no pin CLK")
    kind = "rise_constraint" if high else "fall_constraint"
    for timing in libread.timings(pin):
        if timing.attributes.get("timing_type") == "min_pulse_width":
            table = libread.table(timing, kind)
            if table is None:
                break
            if not table.index_1 or abs(table.index_1[0] - SLEW * 1e9) > 1e-9:
                raise PulseError(f"{path}: the {kind} of CLK's min_pulse_width does not start at {SLEW * 1e9:g} ns")
            return table.values[0] * 1e-9
    raise PulseError(f"{path}: CLK of {CELL} has no min_pulse_width {kind}")


def clock_edges(case: Case, width: float) -> list[float]:
    """50 % times of CLK's edges: after a toggle, two edges for Q high and four for Q low; then the pulse."""
    count = (2 if case.q else 4) if case.history == "toggle" else 0
    return [PRELUDE + index * SPACING for index in range(count)] + [PULSE, PULSE + width]


def held_state(q: int, clock: int) -> dict[str, int]:
    """Levels of the flip-flop's storage nodes holding Q = q (s2 = not q). With CLK high the open slave shows
    s1 = not m2 and the closed master holds m1 = not m2; with CLK low the open master shows m1 = not s1."""
    if clock:
        return {"s1": q, "s2": 1 - q, "m1": q, "m2": 1 - q}
    return {"s1": q, "s2": 1 - q, "m1": 1 - q, "m2": q}


def deck(case: Case, width: float) -> str:
    where = corner(case.corner)
    vdd = where.vdd
    level = 1 - case.high  # CLK before any edge; a toggle's edges turn it over an even number of times
    points, now = [(0.0, level * vdd)], level
    for middle in clock_edges(case, width):
        points += [(middle - RAMP / 2, now * vdd), (middle + RAMP / 2, (1 - now) * vdd)]
        now = 1 - now
    clock = " ".join(f"{time * 1e9:.6f}n {value:g}" for time, value in points)
    stop = PULSE + width + AFTER
    return "\n".join([
        f"* {CELL}: {case.describe()}, {width * 1e12:.1f} ps",
        *model_cards(where),
        f".temp {where.temp:g}",
        f".include {NETLIST}",
        f"vpwr vpwr 0 {vdd}",
        f"vpb vpb 0 {vdd}",
        "vgnd vgnd 0 0",
        "vnb vnb 0 0",
        f"vreset reset_b 0 {vdd}" if case.history == "held" else
        f"vreset reset_b 0 pwl(0 0 {(RELEASE - RAMP / 2) * 1e9:.6f}n 0 {(RELEASE + RAMP / 2) * 1e9:.6f}n {vdd})",
        ".ic " + " ".join(f"v(xdut.{node})={value * vdd:g}" for node, value in held_state(case.q, level).items())
        if case.history == "held" else "* no stored state: RESET_B clears Q",
        f"vclk clk 0 pwl({clock})",
        f"xdut clk reset_b vgnd vnb vpb vpwr q {CELL}",
        f"cload q 0 {LOAD}",
        f".tran {STEP * 1e12:g}p {stop * 1e9:.6f}n 0 {STEP * 1e12:g}p",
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


def crossing(time: np.ndarray, values: np.ndarray, level: float, rising: bool, after: float) -> float:
    """First crossing of a level in one direction after a time; inf where there is none."""
    above = values >= level
    at = np.nonzero(above[1:] != above[:-1])[0]
    at = at[above[at + 1] == rising]
    share = (level - values[at]) / (values[at + 1] - values[at])
    times = time[at] + share * (time[at + 1] - time[at])
    times = times[times > after]
    return float(times[0]) if len(times) else np.inf


def clock_to_q(waves: np.ndarray, case: Case, width: float, vdd: float) -> float:
    """CLK to Q of the edge that toggles Q, in s; inf where Q never crosses mid-swing or does not end at its rail."""
    if waves.ndim != 2 or waves.shape[1] < 3 or len(waves) < 10:
        raise PulseError(f"{case.name}: the waveform file holds no CLK and Q vectors")
    time, clk, q = waves[:, 0], waves[:, 1], waves[:, 2]
    stop = PULSE + width + AFTER
    if time[-1] < stop - 1e-12:
        raise PulseError(f"{case.name}: the run ends at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    start = q[np.searchsorted(time, PULSE - RAMP)]
    if abs(start - case.q * vdd) > RAIL * vdd:
        raise PulseError(f"{case.name}: Q is {start:.3f} V before the pulse, not {'high' if case.q else 'low'}")
    edge = PULSE if case.high else PULSE + width
    clock = crossing(time, clk, vdd / 2, True, edge - RAMP)
    if abs(clock - edge) > 1e-12:
        raise PulseError(f"{case.name}: CLK rises at {clock * 1e9:.4f} ns, not {edge * 1e9:.4f} ns")
    toggled = crossing(time, q, vdd / 2, not case.q, edge - RAMP / 2)
    if abs(q[-1] - (1 - case.q) * vdd) > RAIL * vdd:
        return np.inf
    return toggled - clock


def simulate(case: Case, width: float, label: str) -> float:
    folder = FOLDER / f"{case.name}_{label}"
    run(deck(case, width), folder)
    try:
        waves = np.loadtxt(folder / "waves.txt", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise PulseError(f"{case.name}: unreadable waveform file: {error}") from None
    return clock_to_q(waves, case, width, corner(case.corner).vdd)


def push_out(delay: float, reference: float) -> float:
    return delay / reference - 1 if np.isfinite(delay) else np.inf


def works(delay: float, reference: float) -> bool:
    """Within the definition's push-out, plus the allowance for a delay simulated again."""
    return delay <= (1 + PUSH_OUT) * reference + RESIMULATION


CASES = [Case(name, high, q, history) for name, high, (q, history) in itertools.product(["tt", "ss"], [1, 0], STARTS)]


@pytest.fixture(scope="module")
def figures():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make extract first")
    widths = {(case.corner, case.high): liberty_width(LIBERTY[case.corner], case.high) for case in CASES}
    runs = [(case, label, width) for case in CASES
            for label, width in (("long", LONG), ("table", widths[case.corner, case.high]),
                                 ("shorter", SHORTER * widths[case.corner, case.high]))]

    def one(item):
        case, label, width = item
        return (case, label), simulate(case, width, label)

    with ThreadPoolExecutor(2) as pool:
        delays = dict(pool.map(one, runs))
    for case in CASES:
        reference = delays[case, "long"]
        width = widths[case.corner, case.high]
        print(f"{case.describe()}: after a long pulse {reference * 1e12:.1f} ps; "
              f"at the Liberty's {width * 1e12:.1f} ps {delays[case, 'table'] * 1e12:.1f} ps "
              f"({push_out(delays[case, 'table'], reference) * 100:+.1f} %); "
              f"at {SHORTER:g} of it {delays[case, 'shorter'] * 1e12:.1f} ps ({push_out(delays[case, 'shorter'], reference) * 100:+.1f} %)")
    return widths, delays


@pytest.mark.parametrize("case", CASES, ids=lambda case: case.name)
def test_pulse_of_liberty_width_works(case, figures):
    widths, delays = figures
    reference, delay = delays[case, "long"], delays[case, "table"]
    assert np.isfinite(reference), f"{case.describe()}: Q did not toggle after a long pulse"
    assert works(delay, reference), (
        f"{case.describe()}: at the Liberty's {widths[case.corner, case.high] * 1e12:.1f} ps, CLK to Q is "
        f"{delay * 1e12:.1f} ps against {reference * 1e12:.1f} ps after a long pulse, "
        f"{push_out(delay, reference) * 100:.1f} % push-out, past {PUSH_OUT * 100:g} % and {RESIMULATION * 1e12:g} ps")


@pytest.mark.parametrize("corner_name, high", list(itertools.product(["tt", "ss"], [1, 0])))
def test_shorter_pulse_fails_from_one_state(corner_name, high, figures):
    widths, delays = figures
    cases = [case for case in CASES if case.corner == corner_name and case.high == high]
    failed = [case for case in cases if not works(delays[case, "shorter"], delays[case, "long"])]
    assert failed, (f"{corner_name}, {'high' if high else 'low'} pulse of CLK: {SHORTER:g} of the Liberty's "
                    f"{widths[corner_name, high] * 1e12:.1f} ps works from every start, so the table is longer "
                    f"than the shortest working pulse")


# Broken inputs

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(PulseError, match="is missing"):
        liberty_width(tmp_path / "absent.lib", 1)


def test_liberty_without_pulse_width_fails(tmp_path):
    text = LIBERTY["tt"].read_text()
    stripped = re.sub(r"timing_type\s*:\s*min_pulse_width\s*;", "timing_type : min_period_none ;", text)
    assert stripped != text
    path = tmp_path / "stripped.lib"
    path.write_text(stripped)
    with pytest.raises(PulseError, match="no min_pulse_width"):
        liberty_width(path, 0)


def test_garbled_waveform_fails():
    with pytest.raises(PulseError, match="no CLK and Q"):
        clock_to_q(np.zeros((3, 2)), CASES[0], 0.3e-9, 1.8)


def test_judge_just_past_each_limit():
    reference = 300e-12
    limit = (1 + PUSH_OUT) * reference + RESIMULATION
    assert works(limit - 0.01e-12, reference)
    assert not works(limit + 0.01e-12, reference)
    assert not works(np.inf, reference)
