"""Measurements of the characteriser against hand calculations"""

import math
from pathlib import Path

import numpy as np
import pytest

from mesa_clk.characterise.bench import CharacteriseError, Waves, read_ports
from mesa_clk.characterise.measure import (Timeline, full_swing_margin, glitch_margin, output_edge, push_out_margin,
                                           settled, slowest)

VDD = 1.8


def waves(tmp_path: Path, rows: list[tuple], names=("time", "v(x)", "i(vvpwr)")) -> Waves:
    path = tmp_path / "wave.txt"
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
    return Waves(path)


def ramp(start: float, length: float, rising: bool, stop: float = 1e-9, points: int = 2001) -> list[tuple]:
    rows = []
    for time in np.linspace(0, stop, points):
        share = min(max((time - start) / length, 0.0), 1.0)
        rows.append((time, VDD * (share if rising else 1 - share), -1e-4))
    return rows


# edges and slews

@pytest.mark.parametrize("rising", [True, False])
def test_edge_time_and_slew_of_a_straight_ramp(tmp_path, rising):
    found = waves(tmp_path, ramp(200e-12, 100e-12, rising))
    middle, slew = output_edge(found, "x", VDD, int(rising), 0.0)
    print(f"{'rise' if rising else 'fall'}: 50 % at {middle * 1e12:.2f} ps, slew {slew * 1e12:.2f} ps")
    assert middle == pytest.approx(250e-12, abs=0.5e-12)
    assert slew == pytest.approx(60e-12, abs=0.5e-12)


def test_an_edge_of_the_other_sense_is_not_taken(tmp_path):
    found = waves(tmp_path, ramp(200e-12, 100e-12, True))
    assert output_edge(found, "x", VDD, 0, 0.0) == (math.inf, math.inf)


def test_timeline_centres_each_ramp_on_its_middle():
    timeline = Timeline(VDD, {"A": 0})
    start = timeline.edge("A", 1e-9, 60e-12)
    assert start == pytest.approx(1e-9 - 50e-12)
    assert timeline.sources()["A"][-2:] == [(pytest.approx(0.95e-9), 0.0), (pytest.approx(1.05e-9), VDD)]
    with pytest.raises(CharacteriseError, match="overlaps"):
        timeline.edge("A", 1.02e-9, 60e-12)


def test_charge_of_a_steady_current(tmp_path):
    found = waves(tmp_path, ramp(0, 1e-10, True))
    # 0.1 mA out of the source for 1 ns is 100 fC
    assert found.charge("vvpwr", 0.0, 1e-9) == pytest.approx(1e-13, rel=1e-6)


# limits

def test_push_out_just_inside_and_just_past_five_percent():
    assert push_out_margin(100e-12, 104.9e-12, 0.05) > 0
    assert push_out_margin(100e-12, 105.1e-12, 0.05) < 0
    assert push_out_margin(100e-12, math.inf, 0.05) < 0


def test_push_out_of_no_number_fails():
    with pytest.raises(CharacteriseError):
        push_out_margin(100e-12, float("nan"), 0.05)
    with pytest.raises(CharacteriseError):
        push_out_margin(0.0, 100e-12, 0.05)


def test_glitch_just_inside_and_just_past_a_tenth():
    assert glitch_margin(0.179, VDD) > 0
    assert glitch_margin(0.181, VDD) < 0


def test_settled_just_inside_and_just_past_two_percent(tmp_path):
    found = waves(tmp_path, [(0.0, VDD * 0.979, 0.0), (1e-9, VDD * 0.979, 0.0), (2e-9, VDD * 0.981, 0.0)])
    assert not settled(found, "x", VDD, 1, 0.5e-9)
    assert settled(found, "x", VDD, 1, 2e-9)


def test_full_swing_just_inside_and_just_past_a_tenth():
    assert full_swing_margin([0.91 * VDD, 0.09 * VDD], VDD) > 0
    assert full_swing_margin([0.89 * VDD, 0.09 * VDD], VDD) < 0
    assert full_swing_margin([0.91 * VDD, 0.11 * VDD], VDD) < 0


# worst and least picks, in both orders

@pytest.mark.parametrize("values", [(300e-12, 310e-12), (310e-12, 300e-12)])
def test_slowest_side_state_in_either_order(values):
    assert slowest(*values) == 310e-12


@pytest.mark.parametrize("extremes", [[0.95 * VDD, 0.2 * VDD], [0.8 * VDD, 0.05 * VDD]])
def test_least_cycle_margin_in_either_place(extremes):
    assert full_swing_margin(extremes, VDD) == pytest.approx(-0.1)


def test_nothing_measured_fails():
    with pytest.raises(CharacteriseError):
        slowest()
    with pytest.raises(CharacteriseError):
        full_swing_margin([], VDD)


# unreadable inputs

def test_missing_or_garbled_waveform_file_fails(tmp_path):
    with pytest.raises(CharacteriseError):
        Waves(tmp_path / "none.txt")
    path = tmp_path / "garbled.txt"
    path.write_text("time v(x)\n0 1 2\n1e-9 1\n")
    with pytest.raises(CharacteriseError):
        Waves(path)


def test_missing_netlist_fails_with_its_remedy(tmp_path):
    with pytest.raises(CharacteriseError, match="make extract"):
        read_ports(tmp_path / "mesa_clk__delay_1.spice", "mesa_clk__delay_1")


@pytest.mark.parametrize("text", [
    "",
    "* cut off\n.subckt mesa_clk__delay_1 A VGND VNB VPB VPWR X\nX0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n",
    ".subckt mesa_clk__delay_1 A VGND VNB VPB VPWR X\nthis is no device\n.ends\n",
    ".subckt nokit_cell A X\n.ends\n",
])
def test_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "mesa_clk__delay_1.spice"
    path.write_text(text)
    with pytest.raises(CharacteriseError):
        read_ports(path, "mesa_clk__delay_1")
