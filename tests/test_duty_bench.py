"""Duty bench and its crossing measurement"""

import re
import sys
from pathlib import Path

import pytest

from mesa_clk.studies.spice import SpiceError, corner, models_path, run

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import duty_crossings  # noqa: E402
from duty_crossings import WaveformError, duty_pct  # noqa: E402

VDD = 1.8
FIGURE = "mesa_clk__div2_1_duty_pct"
AGREEMENT = 0.2  # percentage points between the bench and the crossing script


def write(path: Path, points: list[tuple[float, float]]) -> Path:
    path.write_text("".join(f" {time:.8e}  {value:.8e} \n" for time, value in points))
    return path


def square(high: float, low: float, periods: int = 5, edge: float = 0.1e-9, start: float = 2e-9) -> list[tuple[float, float]]:
    """Q starting low, with straight edges centred on their crossings of VDD/2."""
    points = [(0.0, 0.0)]
    for index in range(periods):
        rise = start + index * (high + low)
        fall = rise + high
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD), (fall - edge / 2, VDD), (fall + edge / 2, 0.0)]
    return points


# known duty cycles

@pytest.mark.parametrize("high, low", [(8e-9, 12e-9), (12e-9, 8e-9)])
def test_square_wave_gives_its_duty(tmp_path, high, low):
    duty = duty_pct(write(tmp_path / "q.txt", square(high, low)), VDD)
    print(f"{high * 1e9:g} ns high, {low * 1e9:g} ns low: {duty:.6f} %")
    assert duty == pytest.approx(100 * high / (high + low), abs=1e-9)


def test_crossings_between_samples_are_interpolated(tmp_path):
    # Rising edges are sampled at 0.45 V and 1.8 V, so they cross 0.9 V a third of the way along.
    # Falling edges cross it half way along.
    points = [(0.0, 0.0)]
    for index in range(5):
        base = index * 20e-9
        points += [(base + 4e-9, 0.0), (base + 5e-9, 0.45), (base + 6e-9, VDD), (base + 13e-9, VDD), (base + 14e-9, 0.0)]
    duty = duty_pct(write(tmp_path / "q.txt", points), VDD)
    expected = 100 * (13.5e-9 - (5e-9 + 1e-9 / 3)) / 20e-9
    print(f"coarse samples: {duty:.6f} %, expected {expected:.6f} %")
    assert duty == pytest.approx(expected, abs=1e-9)


def test_measured_period_is_the_third(tmp_path):
    # every period differs, so a miscount shows
    points, time = [(0.0, 0.0)], 1e-9
    for high, low in [(5e-9, 15e-9), (6e-9, 14e-9), (7e-9, 13e-9), (9e-9, 11e-9), (10e-9, 10e-9)]:
        points += [(time, 0.0), (time + 1e-12, VDD), (time + high, VDD), (time + high + 1e-12, 0.0)]
        time += high + low
    assert duty_pct(write(tmp_path / "q.txt", points), VDD) == pytest.approx(35.0, abs=1e-6)


# crossing count at its limit

def test_fourth_rising_edge_just_past_half_supply_is_enough(tmp_path):
    points = square(10e-9, 10e-9, periods=3) + [(61.95e-9, 0.0), (62.05e-9, 0.91)]
    crossing = 61.95e-9 + 0.1e-9 * 0.9 / 0.91
    assert duty_pct(write(tmp_path / "q.txt", points), VDD) == pytest.approx(100 * 10e-9 / (crossing - 42e-9), abs=1e-9)


def test_fourth_rising_edge_short_of_half_supply_fails(tmp_path):
    points = square(10e-9, 10e-9, periods=3) + [(61.95e-9, 0.0), (62.05e-9, 0.89)]
    with pytest.raises(WaveformError, match="3 rising and 3 falling crossings"):
        duty_pct(write(tmp_path / "q.txt", points), VDD)


def test_q_starting_high_fails(tmp_path):
    points = [(0.0, VDD), (1e-9, 0.0)] + square(10e-9, 10e-9)[1:]
    with pytest.raises(WaveformError, match="did not start low"):
        duty_pct(write(tmp_path / "q.txt", points), VDD)


# unreadable waveforms

def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such waveform file"):
        duty_pct(tmp_path / "absent.txt", VDD)


@pytest.mark.parametrize("text, message", [
    ("", "0 samples"),
    ("\n\n", "0 samples"),
    (" 0.00000000e+00  0.00000000e+00 \n 1.0e-9  high \n", r"q.txt:2: unreadable number"),
    (" 0.00000000e+00  0.00000000e+00 \n 1.00000000e-09 \n", r"q.txt:2: 1 columns"),
    (" 0.0  0.0  0.0 \n", r"q.txt:1: 3 columns"),
    (" 0.0  0.0 \n 1.0e-9  nan \n", "not finite"),
    (" 1.0e-9  0.0 \n 1.0e-9  1.8 \n", "does not follow"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "q.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        duty_pct(path, VDD)


def test_command_line(tmp_path, capsys):
    path = write(tmp_path / "q.txt", square(8e-9, 12e-9))
    assert duty_crossings.main([str(path), "--vdd", "1.8"]) == 0
    assert "duty 40.0000 %" in capsys.readouterr().out
    assert duty_crossings.main([str(tmp_path / "absent.txt"), "--vdd", "1.8"]) == 1
    assert "no such waveform file" in capsys.readouterr().err


# bench against the crossing script

def deck(bench: str, models: Path, waveform: str) -> str:
    title, body = bench.split("\n", 1)
    if len(re.findall(r"^\.end\s*$", body, re.M | re.I)) != 1:
        raise SpiceError("the duty bench must end with exactly one .end line")
    where = corner("tt")
    header = [title, f".lib {models} {where.process}", f".param vdd={where.vdd}", f".temp {where.temp}",
              f".include {ROOT / 'cells' / 'spice' / 'mesa_clk__div2_1.spice'}"]
    control = [".control", "run", f"wrdata {waveform} v(q1)", "quit", ".endc", ".end"]
    body = re.sub(r"^\.end\s*$", "\n".join(control), body, flags=re.M | re.I)
    return "\n".join(header) + "\n" + body


def test_bench_and_crossings_agree_at_tt():
    folder = ROOT / "build" / "test_duty" / "tt"
    waveform = folder / "q1.txt"
    waveform.unlink(missing_ok=True)
    bench = (ROOT / "benches" / "duty.sp").read_text()

    # run the schematic once
    print("duty bench: ngspice at tt on the schematic", flush=True)
    output = run(deck(bench, models_path(), waveform.name), folder)

    # read both measurements
    printed = re.findall(rf"^{FIGURE}\s*=\s*(\S+)", output, re.M)
    assert len(printed) == 1, f"{FIGURE} printed {len(printed)} times; see {folder / 'deck.log'}"
    bench_duty = float(printed[0])
    script_duty = duty_pct(waveform, corner("tt").vdd)
    print(f"duty bench: {bench_duty:.4f} % from .meas, {script_duty:.4f} % from the crossings")

    assert abs(bench_duty - script_duty) <= AGREEMENT
    assert 40 <= bench_duty <= 60 and 40 <= script_duty <= 60
