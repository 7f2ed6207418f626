"""Glitch bench: schedule, deck and pulse measurement"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import glitch_program  # noqa: E402
import glitch_pulses  # noqa: E402
from duty_crossings import WaveformError  # noqa: E402
from glitch_program import PHASES, RAMP, REVERSAL_DELAY, SETTLE, STAGES, Clock, simulate  # noqa: E402

VDD = 1.8
EDGE = 0.1e-9
FIGURE = "mesa_clk__mux2_1_shortest_pulse_ratio"
NORMAL = [3.65e-9] * 6


@pytest.fixture(scope="module")
def built():
    print("glitch bench: building the schedule", flush=True)
    switch, held = glitch_program.instances()
    return {"switch": switch, "held": held}


def wave(widths: list[float], first: str = "high", start: float = 2e-9, tail: float = 5e-9) -> list[tuple[float, float]]:
    """X with straight edges centred on their crossings: pulses of the given widths after a first edge at start."""
    level = 0.0 if first == "high" else VDD
    points, time = [(0.0, level)], start
    for width in [*widths, tail]:
        new = VDD - level
        points += [(time - EDGE / 2, level), (time + EDGE / 2, new)]
        level, time = new, time + width
    return points + [(time, level)]


def write(path: Path, points: list[tuple[float, float]]) -> Path:
    path.write_text("".join(f" {time:.12e}  {value:.12e} \n" for time, value in points))
    return path


def measure(folder: Path, capsys, switch: list[tuple[float, float]], held: list[tuple[float, float]]):
    """Exit status, printed figure or None, and both outputs of the post script on stand-ins for X."""
    write(folder / "switch_x.txt", switch)
    write(folder / "held_x.txt", held)
    status = glitch_pulses.main([str(folder), "--vdd", str(VDD)])
    out, err = capsys.readouterr()
    print(out + err)
    found = re.findall(rf"^{FIGURE} = (\S+)$", out, re.M)
    return status, float(found[0]) if found else None, out, err


# known pulses

def test_one_short_low_pulse_gives_its_width_over_the_half_period(tmp_path, capsys):
    widths = NORMAL[:5] + [0.3e-9] + NORMAL
    pulse = glitch_pulses.shortest(glitch_pulses.pulses(write(tmp_path / "x.txt", wave(widths)), VDD))
    print(f"shortest: {pulse}")
    assert pulse.level == "low"
    assert pulse.width == pytest.approx(0.3e-9, abs=1e-15)
    assert pulse.start == pytest.approx(2e-9 + 5 * 3.65e-9, abs=1e-15)

    status, ratio, out, _ = measure(tmp_path, capsys, wave(widths), wave([3.5e-9] * 6))
    assert status == 0
    assert ratio == pytest.approx(0.3 / 3.65, abs=1e-6)
    assert "shortest low from 20.2500 ns to 20.5500 ns" in out


def test_without_a_short_pulse_the_true_shortest_is_given(tmp_path, capsys):
    widths = [5e-9, 3.7e-9, 3.62e-9, 5e-9, 3.65e-9, 3.64e-9]
    found = glitch_pulses.pulses(write(tmp_path / "x.txt", wave(widths)), VDD)
    print(f"{len(found)} pulses: {[round(pulse.width * 1e9, 4) for pulse in found]}")
    assert [pulse.width for pulse in found] == pytest.approx(widths, abs=1e-15)
    assert glitch_pulses.shortest(found).width == pytest.approx(3.62e-9, abs=1e-15)

    status, ratio, _, _ = measure(tmp_path, capsys, wave(widths), wave([3.5e-9] * 6))
    assert status == 0
    assert ratio == pytest.approx(3.62 / 3.65, abs=1e-6)


def test_first_and_last_intervals_are_no_pulses(tmp_path):
    # X is low for 1 ns from time zero and high for 0.5 ns at the end, both shorter than any pulse.
    found = glitch_pulses.pulses(write(tmp_path / "x.txt", wave(NORMAL, start=1e-9, tail=0.5e-9)), VDD)
    print(f"{len(found)} pulses from {found[0].start * 1e9:.3f} ns to {found[-1].end * 1e9:.3f} ns")
    assert len(found) == len(NORMAL)
    assert glitch_pulses.shortest(found).width == pytest.approx(3.65e-9, abs=1e-15)


@pytest.mark.parametrize("first, second", [(0.3e-9, 0.5e-9), (0.5e-9, 0.3e-9)])
def test_least_of_two_short_pulses_is_picked_in_either_order(tmp_path, first, second):
    widths = NORMAL[:3] + [first] + NORMAL[:4] + [second] + NORMAL[:3]
    pulse = glitch_pulses.shortest(glitch_pulses.pulses(write(tmp_path / "x.txt", wave(widths)), VDD))
    place = 3 if first < second else 8
    print(f"{first * 1e9:g} ns then {second * 1e9:g} ns: shortest {pulse}")
    assert pulse.width == pytest.approx(0.3e-9, abs=1e-15)
    assert pulse.start == pytest.approx(2e-9 + sum(widths[:place]), abs=1e-15)


@pytest.mark.parametrize("first, level", [("high", "high"), ("low", "low")])
def test_short_high_and_low_pulses(tmp_path, first, level):
    # the 0.4 ns pulse is the fifth, at the level of the first
    widths = NORMAL[:4] + [0.4e-9] + NORMAL[:3]
    pulse = glitch_pulses.shortest(glitch_pulses.pulses(write(tmp_path / "x.txt", wave(widths, first=first)), VDD))
    print(f"first pulse {first}: shortest {pulse}")
    assert pulse.level == level
    assert pulse.width == pytest.approx(0.4e-9, abs=1e-15)


# crossing level at its limit

@pytest.mark.parametrize("peak, counted", [(0.91, True), (0.89, False)])
def test_glitch_just_past_half_supply_counts(tmp_path, peak, counted):
    # a 0.2 ns bump while X is low, peaking just above or just below VDD/2
    points = wave(NORMAL)
    low = points[4][0]
    points = points[:5] + [(low + 1.0e-9, 0.0), (low + 1.1e-9, peak), (low + 1.2e-9, 0.0)] + points[5:]
    found = glitch_pulses.pulses(write(tmp_path / "x.txt", points), VDD)
    pulse = glitch_pulses.shortest(found)
    print(f"bump to {peak} V: {len(found)} pulses, shortest {pulse.width * 1e9:.4f} ns")
    assert len(found) == len(NORMAL) + 2 * counted
    assert (pulse.width < 0.1e-9) == counted


# least over both instances, each over its own half period

@pytest.mark.parametrize("switch, held, least", [
    (3.4e-9, 3.3e-9, 3.4 / 3.65),
    (3.4e-9, 3.1e-9, 3.1 / 3.5),
    (0.3e-9, 3.5e-9, 0.3 / 3.65),
    (3.65e-9, 0.3e-9, 0.3 / 3.5),
])
def test_figure_is_the_least_ratio_of_both_instances(tmp_path, capsys, switch, held, least):
    status, ratio, _, _ = measure(tmp_path, capsys, wave(NORMAL[:3] + [switch] + NORMAL[:2]), wave([3.5e-9] * 3 + [held] + [3.5e-9] * 2))
    assert status == 0
    assert ratio == pytest.approx(least, abs=1e-6)


# waveforms that give no ratio

@pytest.mark.parametrize("level", [0.0, VDD])
def test_x_without_a_crossing_fails(tmp_path, capsys, level):
    with pytest.raises(WaveformError, match="never crosses 0.9 V"):
        glitch_pulses.pulses(write(tmp_path / "x.txt", [(0.0, level), (100e-9, level)]), VDD)
    status, ratio, _, err = measure(tmp_path, capsys, [(0.0, level), (100e-9, level)], wave([3.5e-9] * 6))
    assert status == 1 and ratio is None
    assert "switch_x.txt: X never crosses 0.9 V, so it has no pulse" in err


def test_x_with_one_crossing_fails(tmp_path, capsys):
    status, ratio, _, err = measure(tmp_path, capsys, wave(NORMAL), [(0.0, 0.0), (5e-9, 0.0), (5.1e-9, VDD), (100e-9, VDD)])
    assert status == 1 and ratio is None
    assert "held_x.txt: X crosses 0.9 V once" in err


def test_missing_waveform_fails(tmp_path, capsys):
    write(tmp_path / "switch_x.txt", wave(NORMAL))
    status = glitch_pulses.main([str(tmp_path), "--vdd", str(VDD)])
    out, err = capsys.readouterr()
    print(out + err)
    assert status == 1 and FIGURE not in out
    assert "held_x.txt: no such waveform file" in err


@pytest.mark.parametrize("vdd", [0.0, -1.8, float("nan")])
def test_supply_without_a_crossing_level_fails(tmp_path, vdd):
    with pytest.raises(WaveformError, match="can't set a crossing level"):
        glitch_pulses.pulses(write(tmp_path / "x.txt", wave(NORMAL)), vdd)
    print(f"supply {vdd} V refused")


@pytest.mark.parametrize("line, message", [
    (" 2.0e-9  high \n", r"switch_x.txt:3: unreadable number"),
    (" 2.0e-9 \n", r"switch_x.txt:3: 1 columns"),
    (" 2.0e-9  0.0  0.0 \n", r"switch_x.txt:3: 3 columns"),
])
def test_garbled_line_fails(tmp_path, capsys, line, message):
    lines = [f" {time:.12e}  {value:.12e} \n" for time, value in wave(NORMAL)]
    (tmp_path / "switch_x.txt").write_text("".join(lines[:2] + [line] + lines[2:]))
    write(tmp_path / "held_x.txt", wave(NORMAL))
    status = glitch_pulses.main([str(tmp_path), "--vdd", str(VDD)])
    out, err = capsys.readouterr()
    print(out + err)
    assert status == 1 and FIGURE not in out
    assert re.search(message, err)


# schedule of the switching instance

def test_sixteen_distinct_phases_of_a0(built):
    instance = built["switch"]
    clock = instance.clocks[0]
    phases = [switch for switch in instance.switches if switch.kind == "phase"]
    offsets = []
    for switch in phases:
        rise = clock.rise_after(switch.time - clock.period + 1e-6)
        offsets.append((switch.time - rise) / clock.period * PHASES)
        print(f"phase {switch.number}: S to {switch.value} at {switch.time:.3f} ns, {offsets[-1]:.4f}/16 of A0 after its rise")
    assert sorted(switch.number for switch in phases) == list(range(PHASES))
    assert offsets == pytest.approx([switch.number for switch in phases], abs=1e-6)
    assert clock.period == 10.0 and instance.clocks[1].period == 7.3


def test_each_switch_waits_for_the_last_handover(built):
    instance = built["switch"]
    ready = glitch_program.finish(glitch_program.simulate(instance.clocks, instance.select, instance.release, [], 200.0), instance.release)
    for switch in instance.switches:
        print(f"{switch}: ready at {ready:.3f} ns, handover finished at {switch.finish:.3f} ns")
        assert switch.time >= ready
        assert switch.finish > switch.edges[-1].time
        ready = switch.finish
    assert instance.end > ready


def test_reversal_after_each_stage_in_both_directions(built):
    instance = built["switch"]
    reversals = [switch for switch in instance.switches if switch.kind == "reversal"]
    assert sorted((switch.value, switch.number) for switch in reversals) == [(value, step) for value in (0, 1) for step in STAGES]
    for switch in reversals:
        old = 1 - switch.value
        edge = switch.edges[switch.number - 1]
        side, stage = (old, switch.number) if switch.number <= 2 else (switch.value, switch.number - 2)
        print(f"{switch}: after {edge}")
        assert (edge.side, edge.stage) == (side, stage)
        assert edge.time in instance.clocks[side].falls(edge.time + 1)
        assert switch.back == pytest.approx(edge.time + REVERSAL_DELAY, abs=1e-9)
        assert [move.step for move in switch.edges] == list(STAGES)
        assert not switch.unsure


def test_model_never_enables_both_sides(built):
    for instance in built.values():
        enables, moves = [0, 0], instance.trace().moves
        for move in moves:
            if move.stage == 2:
                enables[move.side] = move.value
                assert enables != [1, 1], f"{instance.name}: both sides enabled at {move.time:.3f} ns"
        print(f"{instance.name}: {len(moves)} moves, never both sides enabled")


@pytest.mark.parametrize("lead, sure", [(SETTLE, True), (SETTLE - 0.01, False)])
def test_change_within_settle_of_an_edge_is_unsure(lead, sure):
    # A0 is selected by 33 ns and falls at 42 ns
    clocks = (Clock("A0", 10.0, 2.0), Clock("A1", 7.3, 4.1))
    trace = simulate(clocks, 0, 15.5, [(42.0 - lead, 1)], 200.0)
    first = [move for move in trace.moves if move.time > 33.0][0]
    print(f"S {lead:.2f} ns before the edge: {first}, unsure edges {trace.unsure}")
    assert first.time == (42.0 if sure else 52.0)
    assert ((42.0, 0) in trace.unsure) != sure


# held-select case

def test_held_select_case(built):
    instance = built["held"]
    a0, a1 = instance.clocks
    print(f"held: A0 {a0.period} ns first falling at {a0.first_fall} ns, A1 {a1.period} ns at {a1.first_fall} ns")
    assert (a0.period, a1.period) == (7.0, 10.0)
    assert instance.select == 1 and instance.release < a1.first_fall
    assert a1.falls(a1.first_fall) == [10.0]
    assert a0.falls(18.0) == pytest.approx([10.7, 17.7])
    assert len(instance.changes) == 1 and instance.changes[0][1] == 0
    assert instance.changes[0][0] == pytest.approx(10.3, abs=1e-9)

    # the model holds the select until A1's second edge enables A1
    trace = instance.trace()
    assert trace.moves[:2] == [glitch_program.Move(10.0, 1, 1, 1), glitch_program.Move(20.0, 1, 2, 1)]
    assert trace.held == [(20.0, 0)]


# deck

def test_deck_is_up_to_date():
    committed = glitch_program.DECK.read_text()
    print(f"{glitch_program.DECK.name}: {len(committed.splitlines())} lines")
    assert committed.startswith("* mesa_clk__mux2_1 glitch bench, generated by benches/glitch_program.py")
    assert committed == glitch_program.deck(), "benches/glitch.sp is stale: run python3 benches/glitch_program.py"


def test_deck_switches_s_at_the_scheduled_times(built):
    text = glitch_program.DECK.read_text().replace("\n+", " ")
    for instance in built.values():
        source = re.search(rf"^v{instance.name}_s {instance.name}_s 0 pwl\((.*)\)$", text, re.M)[1].split()
        points = [(float(time.rstrip("n")), value) for time, value in zip(source[::2], source[1::2])]
        middles = [(start + end) / 2 for (start, _), (end, _) in zip(points[1::2], points[2::2])]
        print(f"{instance.name}: S changes at {', '.join(f'{time:.3f}' for time in middles[:4])} ... ns")
        assert middles == pytest.approx([time for time, _ in instance.changes], abs=1e-6)
        assert all(end - start == pytest.approx(RAMP, abs=1e-6) for (start, _), (end, _) in zip(points[1::2], points[2::2]))
