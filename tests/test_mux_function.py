"""Clock mux schematic: reset, handovers and the held select at tt and ss"""

import bisect
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from mesa_clk.studies.spice import corner, models_path, run
from test_mux_model import CELL, HANDOVER, HELD, Run, short_pulses, shortest_pulse

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from duty_crossings import WaveformError, crossings, read_waveform  # noqa: E402

FOLDER = ROOT / "build" / "mux_function"
RUNS = [HANDOVER, HELD]
RAMP = 0.05 / 0.6  # ns, full swing of a 50 ps 20-80 % edge
LOAD = "5f"
STEP = "50p"
# The specification's least shortest pulse of X, as a share of the shorter input half period
PULSE_SHARE = 0.9


def pwl(steps: list[tuple[float, int]], vdd: float) -> str:
    """PWL points for (ns, level) steps, each edge centred on its time."""
    points = [(0.0, steps[0][1] * vdd)]
    for (_, before), (time, after) in zip(steps, steps[1:]):
        points += [(time - RAMP / 2, before * vdd), (time + RAMP / 2, after * vdd)]
    text = " ".join(f"{time:.4f}n {value:g}" for time, value in points)
    return "pwl(" + text + ")"


def instance(mux: Run, vdd: float) -> list[str]:
    name = mux.name
    lines = [f"* {name}"]
    for signal, steps in mux.waveforms().items():
        lines.append(f"v{signal.lower()}_{name} {signal.lower()}_{name} 0 {pwl(steps, vdd)}")
    lines.append(f"x{name} a0_{name} a1_{name} reset_b_{name} s_{name} 0 0 vpwr vpwr x_{name} {CELL}")
    lines.append(f"c{name} x_{name} 0 {LOAD}")
    return lines


def deck(corner_name: str) -> str:
    where = corner(corner_name)
    body = [line for mux in RUNS for line in instance(mux, where.vdd)]
    saves = [f"wrdata {mux.name}_{signal}.txt v({node})" for mux in RUNS
             for signal, node in (("x", f"x_{mux.name}"), ("hs", f"x{mux.name}.hs"))]
    return "\n".join([
        "* clock mux reset, handover and held-select check",
        f".lib {models_path()} {where.process}",
        f".param vdd={where.vdd}",
        f".temp {where.temp}",
        f".include {ROOT / 'cells' / 'spice' / f'{CELL}.spice'}",
        "vpwr vpwr 0 {vdd}",
        *body,
        f".tran {STEP} {max(mux.end for mux in RUNS)}n",
        ".control", "run", *saves, "quit", ".endc", ".end", ""])


def value_at(times: list[float], values: list[float], time: float) -> float:
    """The waveform at time, interpolated linearly between samples."""
    if not times[0] <= time <= times[-1]:
        raise WaveformError(f"{time:g} s lies outside the waveform's {times[0]:g} to {times[-1]:g} s")
    index = bisect.bisect_right(times, time) - 1
    if index == len(times) - 1:
        return values[-1]
    share = (time - times[index]) / (times[index + 1] - times[index])
    return values[index] + share * (values[index + 1] - values[index])


def check_levels(label: str, path: Path, expected: list[tuple[float, int]], vdd: float) -> list[str]:
    times, values = read_waveform(path)
    misses = []
    for time, level in expected:
        value = value_at(times, values, time * 1e-9)
        good = value > 0.9 * vdd if level else value < 0.1 * vdd
        print(f"{label} at {time} ns is {value:.3f} V, expected {'high' if level else 'low'}")
        if not good:
            misses.append(f"{label} at {time} ns is {value:.3f} V")
    return misses


@pytest.fixture(scope="module")
def folders():
    def simulate(corner_name):
        folder = FOLDER / corner_name
        for old in folder.glob("*.txt"):
            old.unlink()
        print(f"mux function: ngspice at {corner_name}", flush=True)
        run(deck(corner_name), folder)
        return corner_name, folder

    with ThreadPoolExecutor(2) as pool:
        return dict(pool.map(simulate, ["tt", "ss"]))


@pytest.mark.parametrize("corner_name", ["tt", "ss"])
@pytest.mark.parametrize("mux", RUNS, ids=[mux.name for mux in RUNS])
def test_schematic_run(folders, corner_name, mux):
    folder, vdd = folders[corner_name], corner(corner_name).vdd
    label = f"{corner_name} {mux.name}"

    # levels at the chosen times
    misses = check_levels(f"{label}: X", folder / f"{mux.name}_x.txt", mux.x, vdd)
    misses += check_levels(f"{label}: hs", folder / f"{mux.name}_hs.txt", mux.hs, vdd)

    # shortest pulse of X
    times, values = read_waveform(folder / f"{mux.name}_x.txt")
    rising, falling = crossings(times, values, vdd / 2)
    edges = [time * 1e9 for time in sorted(rising + falling)]
    width, start = shortest_pulse(edges)
    limit = PULSE_SHARE * mux.half_period
    print(f"{label}: {len(edges)} X edges, shortest pulse {width:.3f} ns from {start:.3f} ns, "
          f"least allowed {limit:.3f} ns")
    for begin, length in short_pulses(edges, limit):
        misses.append(f"{label}: X pulse of {length:.3f} ns from {begin:.3f} ns")
    assert not misses, "; ".join(misses)


# the measurement itself

def test_value_between_samples():
    times, values = [0.0, 1e-9, 2e-9], [0.0, 1.8, 1.8]
    assert value_at(times, values, 0.25e-9) == pytest.approx(0.45)
    assert value_at(times, values, 2e-9) == 1.8


@pytest.mark.parametrize("time", [-1e-12, 2.001e-9])
def test_value_outside_the_waveform_fails(time):
    with pytest.raises(WaveformError, match="outside the waveform"):
        value_at([0.0, 1e-9, 2e-9], [0.0, 1.8, 1.8], time)


def test_edges_are_centred_on_their_times():
    text = pwl([(0, 0), (10, 1)], 1.8)
    print(text)
    assert text == f"pwl(0.0000n 0 {10 - RAMP / 2:.4f}n 0 {10 + RAMP / 2:.4f}n 1.8)"
