"""Stopped-clock recovery of the mux through RESET_B"""

import bisect
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import pytest
from conftest import extract_afresh

from mesa_clk.studies.spice import SpiceError, corner, models_path, run

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from duty_crossings import WaveformError, crossings, read_waveform  # noqa: E402

CELL = "mesa_clk__mux2_1"
BENCH = ROOT / "benches" / "stopped_clock.sp"
FOLDER = ROOT / "build" / "stopped"

# Follow check limits, in s and in parts of VDD. The bench on the schematic at tt gave delays from A0 to X
# of 217 to 221 ps (rising) and 267 to 284 ps (falling), so X pulses were 48 to 66 ps wider than A0's.
MAX_DELAY = 0.5e-9
WIDTH_TOLERANCE = 0.2e-9
SETTLE = 1e-9
LOW = 0.1
HIGH = 0.9

# Each instance of the bench: its RESET_B, and whether it starts from a reset (ordinary start) or
# with the held select already on the stopped side (held start).
INSTANCES = {
    "start_low": ("reset_start", "start"),
    "start_high": ("reset_start", "start"),
    "held_low": ("reset_held", "held"),
    "held_high": ("reset_held", "held"),
}

# held select probes of the bench: 1 where hs must be high, 0 where low, for each kind of start
HS_PROBES = {"4ns": {"start": 0, "held": 1}, "100ns": {"start": 1, "held": 1}, "150ns": {"start": 0, "held": 0}}


class FollowError(ValueError):
    """X did not follow A0 where it must, or was not low where it must be."""


class NetlistError(ValueError):
    """The netlist lacks the subcircuit or a net that the bench sets."""


@dataclass(frozen=True)
class Pulse:
    rise: float
    fall: float

    @property
    def width(self) -> float:
        return self.fall - self.rise


@dataclass(frozen=True)
class Window:
    kind: str
    start: float
    stop: float


def ns(moment: float) -> str:
    return f"{moment * 1e9:.3f} ns"


# follow check

def pulses(times: list[float], values: list[float], level: float) -> list[Pulse]:
    """Whole high pulses, each from a rising crossing of level to the next falling one."""
    rising, falling = crossings(times, values, level)
    skip = 1 if values[0] >= level else 0
    return [Pulse(rise, fall) for rise, fall in zip(rising, falling[skip:])]


NEXT = {"release": "follow", "leave": "low"}


def plan(falling: list[float], events: list[tuple[str, float]], stop: float, initial: str = "low") -> list[Window]:
    """Windows in which X must be low, must follow A0, or is not judged (open), while A1 is stopped.

    A release of RESET_B puts X on A0 at the second falling edge of A0 after it. A leave (the held select
    moving to the stopped side) takes X off A0 at the second falling edge after it.
    """
    windows, state, start = [], initial, 0.0
    for kind, moment in events:
        if kind not in NEXT:
            raise FollowError(f"unknown event {kind!r}; events are {', '.join(NEXT)}")
        if moment < start:
            raise FollowError(f"{kind} at {ns(moment)} comes before the window that starts at {ns(start)}")
        if state == NEXT[kind]:
            raise FollowError(f"{kind} at {ns(moment)} finds X already in a {state} window")

        # move at the second falling edge
        later = [edge for edge in falling if edge > moment]
        if len(later) < 2:
            raise FollowError(f"the {kind} at {ns(moment)} is followed by {len(later)} falling edge(s) of A0, not 2")
        windows.append(Window(state, start, later[1]))
        state, start = NEXT[kind], later[1]

    if stop <= start:
        raise FollowError(f"the run stops at {ns(stop)}, before the last window starts at {ns(start)}")
    windows.append(Window(state, start, stop))
    return windows


def value_at(times: list[float], values: list[float], moment: float) -> float:
    """The waveform at moment, interpolated linearly between samples."""
    index = min(max(bisect.bisect_left(times, moment), 1), len(times) - 1)
    before, after = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (moment - before) / (after - before)


def low_problems(x: tuple[list[float], list[float]], vdd: float, window: Window) -> list[str]:
    # Give X 1 ns to fall after the A0 edge that starts the window. A0 stays low for 5 ns after that
    # edge, so a pulse that X must not show still lies inside the check.
    start = window.start + SETTLE
    inside = [(moment, value) for moment, value in zip(*x) if start < moment < window.stop]
    samples = [(start, value_at(*x, start))] + inside + [(window.stop, value_at(*x, window.stop))]
    for moment, value in samples:
        if value > LOW * vdd:
            return [f"X is at {value:.3f} V at {ns(moment)}, where it must stay below {LOW * vdd:.3f} V "
                    f"({ns(start)} to {ns(window.stop)})"]
    return []


def follow_problems(a0_pulses, x_pulses, x, vdd, window: Window, end: float) -> tuple[list[tuple[Pulse, Pulse]], list[str]]:
    # keep the A0 pulses that X has time to show in full
    expected = [pulse for pulse in a0_pulses
                if window.start <= pulse.rise and pulse.fall <= window.stop and pulse.fall + MAX_DELAY <= end]
    if not expected:
        return [], [f"A0 has no whole pulse from {ns(window.start)} to {ns(window.stop)} for X to follow"]
    seen = [pulse for pulse in x_pulses if window.start < pulse.rise <= window.stop + SETTLE]

    # pair each A0 pulse with the X pulse that rises after it
    matches, problems, used = [], [], set()
    for pulse in expected:
        match = next((candidate for candidate in seen if 0 < candidate.rise - pulse.rise <= MAX_DELAY), None)
        name = f"A0 pulse {ns(pulse.rise)} to {ns(pulse.fall)}"
        if match is None:
            problems.append(f"{name} is missing on X")
            continue
        used.add(match)
        matches.append((pulse, match))
        fall_delay = match.fall - pulse.fall
        if not 0 < fall_delay <= MAX_DELAY:
            problems.append(f"{name}: X falls {fall_delay * 1e12:.1f} ps after A0, outside 0 to {MAX_DELAY * 1e12:.0f} ps")
        if abs(match.width - pulse.width) > WIDTH_TOLERANCE:
            problems.append(f"{name}: X is {match.width * 1e9:.3f} ns wide against {pulse.width * 1e9:.3f} ns, "
                            f"more than {WIDTH_TOLERANCE * 1e12:.0f} ps apart")
        peak = max((value for moment, value in zip(*x) if match.rise <= moment <= match.fall), default=vdd / 2)
        if peak < HIGH * vdd:
            problems.append(f"{name}: X reaches only {peak:.3f} V, under {HIGH * vdd:.3f} V")

    # flag X pulses of their own
    for pulse in seen:
        if pulse not in used:
            problems.append(f"X pulse {ns(pulse.rise)} to {ns(pulse.fall)} follows no A0 pulse")
    return matches, problems


def judge(a0, x, vdd: float, windows: list[Window]) -> list[tuple[Pulse, Pulse]]:
    """Check X against the windows; return each followed A0 pulse with its X pulse."""
    if not any(window.kind == "follow" for window in windows):
        raise FollowError("the plan has no window in which X must follow A0")
    end = windows[-1].stop
    for name, (times, _) in (("A0", a0), ("X", x)):
        if times[-1] < end - 1e-12:
            raise FollowError(f"{name} stops at {ns(times[-1])}, before the end of the run at {ns(end)}")

    level = vdd / 2
    a0_pulses, x_pulses = pulses(*a0, level), pulses(*x, level)
    matches, problems = [], []
    for window in windows:
        if window.kind == "low":
            problems += low_problems(x, vdd, window)
        elif window.kind == "follow":
            found, trouble = follow_problems(a0_pulses, x_pulses, x, vdd, window, end)
            matches += found
            problems += trouble
    if problems:
        raise FollowError("; ".join(problems))
    return matches


def check_instance(folder: Path, instance: str, vdd: float) -> tuple[list[Window], list[tuple[Pulse, Pulse]]]:
    """Read an instance's waveforms from folder, plan its windows and judge X."""
    reset_name, start = INSTANCES[instance]
    a0 = read_waveform(folder / "a0.txt")
    x = read_waveform(folder / f"x_{instance}.txt")
    reset = read_waveform(folder / f"{reset_name}.txt")
    level = vdd / 2

    # Take the releases from RESET_B. The ordinary start leaves A0 when S rises, and the held start has left it at 0 ns.
    releases = crossings(*reset, level)[0]
    if not releases:
        raise FollowError(f"{folder / reset_name}.txt: RESET_B is never released")
    if start == "start":
        events = [("release", moment) for moment in releases]
        events += [("leave", moment) for moment in crossings(*read_waveform(folder / "s.txt"), level)[0]]
        initial = "low"
    else:
        events = [("leave", 0.0)] + [("release", moment) for moment in releases]
        initial = "open"
    events.sort(key=lambda event: event[1])

    windows = plan(crossings(*a0, level)[1], events, a0[0][-1], initial)
    return windows, judge(a0, x, vdd, windows)


# netlist and deck

def ic_nets(bench: str) -> set[str]:
    """Inner nets that the bench's .ic lines set."""
    lines = [line for line in bench.splitlines() if line.lower().startswith(".ic")]
    return {net.lower() for line in lines for net in re.findall(r"v\(\w+\.(\w+)\)", line, re.I)}


def require_nets(netlist: Path, cell: str, nets: set[str]) -> None:
    if not netlist.is_file():
        raise NetlistError(f"{netlist}: no such netlist")

    # join continuation lines, then collect the subcircuit's nodes
    text = re.sub(r"\n\+", " ", netlist.read_text())
    body = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if not body:
        raise NetlistError(f"{netlist}: no subcircuit {cell}")
    nodes = set()
    for line in body[1].splitlines():
        fields = line.split()
        if fields and not fields[0].startswith("*"):
            nodes.update(field.lower() for field in fields[1:] if "=" not in field)

    missing = sorted(net for net in nets if net not in nodes)
    if missing:
        raise NetlistError(f"{netlist}: {cell} has no net {', '.join(missing)}, which the .ic of the held "
                           f"instances sets; label it in the layout or change the bench")


def deck(bench: str, netlist: Path, corner_name: str = "tt") -> str:
    where = corner(corner_name)
    title, body = bench.split("\n", 1)
    header = [title, f".lib {models_path()} {where.process}", f".param vdd={where.vdd}", f".temp {where.temp}",
              f".include {Path(netlist).resolve()}"]
    return "\n".join(header) + "\n" + body


def simulate(netlist: Path, folder: Path, corner_name: str = "tt") -> tuple[str, float]:
    """Run the bench on netlist in folder; return what ngspice printed and the seconds it took."""
    bench = BENCH.read_text()
    require_nets(netlist, CELL, ic_nets(bench))
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()

    began = time.monotonic()
    output = run(deck(bench, netlist, corner_name), folder)
    seconds = time.monotonic() - began

    # ngspice only warns about an .ic on a net it can't find
    if re.search(r"IC on non-existent node", output, re.I):
        raise SpiceError(f"ngspice ignored an .ic of the bench; see {folder / 'deck.log'}")
    return output, seconds


def printed(output: str, name: str) -> float:
    found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.M)
    if len(found) != 1:
        raise SpiceError(f"{name} printed {len(found)} times")
    return float(found[0])


# stand-in waveforms

VDD = 1.8
RAMP = 50e-12 / 0.6
STOP = 160e-9
A0_PULSES = [Pulse(1e-9 + RAMP / 2 + 10e-9 * index, 6e-9 + RAMP / 2 + 10e-9 * index) for index in range(16)]
START_RELEASES = [8e-9 + RAMP / 2, 109e-9 + RAMP / 2]
HELD_RELEASES = [109e-9 + RAMP / 2]
SELECT_RISE = 63e-9 + RAMP / 2

# An X that follows A0 after the start release until the leave, and after the reset pulse
START_FOLLOWED = [3, 4, 5, 6, 7, 13, 14, 15]
HELD_FOLLOWED = [13, 14, 15]


def edges(levels: list[tuple[float, float]], start: float = 0.0, stop: float = STOP, edge: float = 0.05e-9) -> list:
    """Straight edges centred on the given crossing times, from (time, new level) pairs."""
    points, level = [(0.0, start)], start
    for moment, new in levels:
        points += [(moment - edge / 2, level), (moment + edge / 2, new)]
        level = new
    return points + [(stop, level)]


def train(chosen: list[Pulse], delay: float = 60e-12, fall_delay: float | None = None) -> list:
    fall_delay = delay if fall_delay is None else fall_delay
    levels = []
    for pulse in chosen:
        levels += [(pulse.rise + delay, VDD), (pulse.fall + fall_delay, 0.0)]
    return edges(levels)


def flat() -> list[tuple[float, float]]:
    return [(index * 1e-9, 0.0) for index in range(round(STOP * 1e9) + 1)]


def write(path: Path, points: list[tuple[float, float]]) -> Path:
    path.write_text("".join(f" {moment:.8e}  {value:.8e} \n" for moment, value in points))
    return path


def stand_in(folder: Path, instance: str, x_points: list, a0_pulses: list[Pulse] = A0_PULSES) -> Path:
    """Waveform files like the bench's, with A0, S and RESET_B as the bench drives them."""
    write(folder / "a0.txt", train(a0_pulses, delay=0))
    write(folder / "s.txt", edges([(SELECT_RISE, VDD), (88e-9 + RAMP / 2, 0.0)]))
    write(folder / "reset_start.txt", edges([(START_RELEASES[0], VDD), (107e-9 + RAMP / 2, 0.0), (START_RELEASES[1], VDD)]))
    write(folder / "reset_held.txt", edges([(107e-9 + RAMP / 2, 0.0), (HELD_RELEASES[0], VDD)], start=VDD))
    write(folder / f"x_{instance}.txt", x_points)
    return folder


def followed(indices: list[int]) -> list[Pulse]:
    return [A0_PULSES[index] for index in indices]


# plan

def test_plan_of_the_ordinary_start():
    falling = [pulse.fall for pulse in A0_PULSES]
    events = [("release", START_RELEASES[0]), ("leave", SELECT_RISE), ("release", START_RELEASES[1])]
    windows = plan(falling, events, STOP)
    for window in windows:
        print(f"{window.kind}: {ns(window.start)} to {ns(window.stop)}")
    assert [window.kind for window in windows] == ["low", "follow", "low", "follow"]
    assert [window.stop for window in windows] == [falling[2], falling[7], falling[12], STOP]


def test_plan_of_the_held_start():
    falling = [pulse.fall for pulse in A0_PULSES]
    windows = plan(falling, [("leave", 0.0), ("release", HELD_RELEASES[0])], STOP, initial="open")
    assert [(window.kind, window.stop) for window in windows] == [("open", falling[1]), ("low", falling[12]), ("follow", STOP)]


def test_release_on_the_second_edge_before_the_end_is_enough():
    falling = [pulse.fall for pulse in A0_PULSES[:12]]
    windows = plan(falling, [("release", 100e-9)], STOP)
    assert windows[-1] == Window("follow", falling[11], STOP)


def test_release_with_one_edge_left_fails():
    falling = [pulse.fall for pulse in A0_PULSES[:11]]
    with pytest.raises(FollowError, match=r"the release at 100.000 ns is followed by 1 falling edge\(s\) of A0, not 2"):
        plan(falling, [("release", 100e-9)], STOP)


@pytest.mark.parametrize("events, message", [
    ([("release", 8e-9), ("release", 50e-9)], "release at 50.000 ns finds X already in a follow window"),
    ([("leave", 8e-9)], "leave at 8.000 ns finds X already in a low window"),
    ([("release", 8e-9), ("leave", 20e-9)], "leave at 20.000 ns comes before the window that starts at 26.042 ns"),
    ([("stop", 8e-9)], "unknown event 'stop'"),
])
def test_impossible_events_fail(events, message):
    falling = [pulse.fall for pulse in A0_PULSES]
    with pytest.raises(FollowError, match=message):
        plan(falling, events, STOP)


# follow check on stand-ins

@pytest.mark.parametrize("instance, indices", [("start_low", START_FOLLOWED), ("held_high", HELD_FOLLOWED)])
def test_x_that_follows_passes(tmp_path, instance, indices):
    stand_in(tmp_path, instance, train(followed(indices)))
    windows, matches = check_instance(tmp_path, instance, VDD)
    print(f"{instance}: {len(matches)} pulses followed in {len(windows)} windows")
    assert [a0.rise for a0, _ in matches] == pytest.approx([pulse.rise for pulse in followed(indices)], abs=1e-15)


def test_held_start_may_show_a0_before_its_second_edge(tmp_path):
    # the held start's enables come from the operating point, so the first two A0 pulses are not judged
    stand_in(tmp_path, "held_low", train(followed([0, 1] + HELD_FOLLOWED)))
    assert len(check_instance(tmp_path, "held_low", VDD)[1]) == 3


def test_x_missing_one_pulse_fails(tmp_path):
    stand_in(tmp_path, "start_low", train(followed([3, 4, 6, 7, 13, 14, 15])))
    with pytest.raises(FollowError, match=r"A0 pulse 51.042 ns to 56.042 ns is missing on X") as failure:
        check_instance(tmp_path, "start_low", VDD)
    print(failure.value)


def test_x_that_never_starts_fails(tmp_path):
    stand_in(tmp_path, "held_low", flat())
    with pytest.raises(FollowError, match=r"A0 pulse 131.042 ns to 136.042 ns is missing on X") as failure:
        check_instance(tmp_path, "held_low", VDD)
    print(failure.value)


def test_x_starting_one_edge_late_fails(tmp_path):
    stand_in(tmp_path, "start_high", train(followed([4, 5, 6, 7, 14, 15])))
    with pytest.raises(FollowError, match=r"31.042 ns to 36.042 ns is missing on X.*131.042 ns to 136.042 ns is missing"):
        check_instance(tmp_path, "start_high", VDD)


def test_x_starting_one_edge_early_fails(tmp_path):
    stand_in(tmp_path, "start_low", train(followed([2] + START_FOLLOWED)))
    with pytest.raises(FollowError, match=r"X is at 1.800 V at 21.127 ns, where it must stay below 0.180 V"):
        check_instance(tmp_path, "start_low", VDD)


def test_x_still_on_a0_after_the_leave_fails(tmp_path):
    stand_in(tmp_path, "start_low", train(followed([3, 4, 5, 6, 7, 8, 13, 14, 15])))
    with pytest.raises(FollowError, match=r"X is at 1.800 V at 81.127 ns, where it must stay below"):
        check_instance(tmp_path, "start_low", VDD)


def test_x_pulse_of_its_own_fails(tmp_path):
    # a pulse on X while A0 is low, between two followed pulses
    chosen = followed(HELD_FOLLOWED[:1]) + [Pulse(138e-9, 139e-9)] + followed(HELD_FOLLOWED[1:])
    stand_in(tmp_path, "held_low", train(chosen))
    with pytest.raises(FollowError, match=r"X pulse 138.060 ns to 139.060 ns follows no A0 pulse"):
        check_instance(tmp_path, "held_low", VDD)


# limits, just inside and just past

@pytest.mark.parametrize("delay, passes", [(MAX_DELAY - 1e-12, True), (MAX_DELAY + 1e-12, False)])
def test_delay_limit(tmp_path, delay, passes):
    stand_in(tmp_path, "start_low", train(followed(START_FOLLOWED), delay=delay))
    if passes:
        check_instance(tmp_path, "start_low", VDD)
    else:
        with pytest.raises(FollowError, match="missing on X"):
            check_instance(tmp_path, "start_low", VDD)


@pytest.mark.parametrize("fall_delay, passes", [(MAX_DELAY - 1e-12, True), (MAX_DELAY + 1e-12, False)])
def test_fall_delay_limit(tmp_path, fall_delay, passes):
    stand_in(tmp_path, "start_low", train(followed(START_FOLLOWED), delay=MAX_DELAY - 50e-12, fall_delay=fall_delay))
    if passes:
        check_instance(tmp_path, "start_low", VDD)
    else:
        with pytest.raises(FollowError, match=r"X falls 501.0 ps after A0, outside 0 to 500 ps"):
            check_instance(tmp_path, "start_low", VDD)


@pytest.mark.parametrize("fall_delay, passes", [(50e-12 + WIDTH_TOLERANCE - 1e-12, True),
                                                 (50e-12 + WIDTH_TOLERANCE + 1e-12, False)])
def test_width_limit(tmp_path, fall_delay, passes):
    stand_in(tmp_path, "start_low", train(followed(START_FOLLOWED), delay=50e-12, fall_delay=fall_delay))
    if passes:
        check_instance(tmp_path, "start_low", VDD)
    else:
        with pytest.raises(FollowError, match=r"X is 5.201 ns wide against 5.000 ns, more than 200 ps apart"):
            check_instance(tmp_path, "start_low", VDD)


@pytest.mark.parametrize("bump, passes", [(LOW * VDD - 0.01, True), (LOW * VDD + 0.01, False)])
def test_low_limit_while_waiting(tmp_path, bump, passes):
    # a bump on X while the mux waits on the stopped side, during A0's pulse at 91 ns
    points = train(followed(START_FOLLOWED))
    wait = [(91e-9, 0.0), (92e-9, bump), (93e-9, 0.0)]
    points = sorted(points[:-1] + wait, key=lambda point: point[0]) + points[-1:]
    stand_in(tmp_path, "start_low", points)
    if passes:
        check_instance(tmp_path, "start_low", VDD)
    else:
        with pytest.raises(FollowError, match=r"X is at 0.190 V at 92.000 ns"):
            check_instance(tmp_path, "start_low", VDD)


@pytest.mark.parametrize("early", [True, False])
@pytest.mark.parametrize("peak, passes", [(HIGH * VDD + 0.01, True), (HIGH * VDD - 0.01, False)])
def test_high_limit_of_a_pulse(tmp_path, peak, passes, early):
    # X's pulse after A0's at 41 ns sits at 1.4 V and peaks 1 ns from one end, in either order
    pulse = followed([4])[0]
    rise, fall, edge = pulse.rise + 60e-12, pulse.fall + 60e-12, 25e-12
    top = [(rise + 1e-9, peak), (rise + 2e-9, 1.4)] if early else [(fall - 2e-9, 1.4), (fall - 1e-9, peak)]
    runt = [(rise - edge, 0.0), (rise + edge, 1.4)] + top + [(fall - edge, 1.4), (fall + edge, 0.0)]
    others = train(followed([index for index in START_FOLLOWED if index != 4]))
    stand_in(tmp_path, "start_low", sorted(others + runt))
    if passes:
        check_instance(tmp_path, "start_low", VDD)
    else:
        with pytest.raises(FollowError, match=r"41.042 ns to 46.042 ns: X reaches only 1.610 V, under 1.620 V"):
            check_instance(tmp_path, "start_low", VDD)


# missing and garbled input

def test_missing_waveform_fails(tmp_path):
    stand_in(tmp_path, "start_low", train(followed(START_FOLLOWED)))
    (tmp_path / "x_start_low.txt").unlink()
    with pytest.raises(WaveformError, match="no such waveform file"):
        check_instance(tmp_path, "start_low", VDD)


def test_garbled_waveform_fails(tmp_path):
    stand_in(tmp_path, "start_low", train(followed(START_FOLLOWED)))
    (tmp_path / "a0.txt").write_text(" 0.0  0.0 \n 1.0e-9  high \n")
    with pytest.raises(WaveformError, match=r"a0.txt:2: unreadable number"):
        check_instance(tmp_path, "start_low", VDD)


def test_x_that_stops_early_fails(tmp_path):
    points = [point for point in train(followed(START_FOLLOWED)) if point[0] < 99e-9] + [(99e-9, 0.0)]
    stand_in(tmp_path, "start_low", points)
    with pytest.raises(FollowError, match=r"X stops at 99.000 ns, before the end of the run at 160.000 ns"):
        check_instance(tmp_path, "start_low", VDD)


def test_a0_that_stops_fails(tmp_path):
    stand_in(tmp_path, "start_low", train(followed(START_FOLLOWED)), a0_pulses=A0_PULSES[:11])
    with pytest.raises(FollowError, match=r"the release at 109.042 ns is followed by 0 falling edge\(s\) of A0, not 2"):
        check_instance(tmp_path, "start_low", VDD)


@pytest.mark.parametrize("instance", ["start_low", "held_low"])
def test_reset_that_is_never_released_fails(tmp_path, instance):
    stand_in(tmp_path, instance, flat())
    reset = "reset_start" if instance.startswith("start") else "reset_held"
    write(tmp_path / f"{reset}.txt", flat())
    with pytest.raises(FollowError, match=f"{reset}.txt: RESET_B is never released"):
        check_instance(tmp_path, instance, VDD)


def test_plan_with_nothing_to_follow_fails():
    a0 = tuple(zip(*train(A0_PULSES, delay=0)))
    x = tuple(zip(*flat()))
    with pytest.raises(FollowError, match="no window in which X must follow A0"):
        judge(a0, x, VDD, [Window("open", 0.0, 16e-9), Window("low", 16e-9, STOP)])


def test_a0_with_no_pulse_to_follow_fails(tmp_path):
    stand_in(tmp_path, "held_low", flat(), a0_pulses=A0_PULSES[:13])
    with pytest.raises(FollowError, match=r"A0 has no whole pulse from 126.042 ns to 160.000 ns"):
        check_instance(tmp_path, "held_low", VDD)


# netlist nets

def test_nets_of_the_bench():
    assert ic_nets(BENCH.read_text()) == {"hs", "hsb", "en1b", "m2_12"}


def test_schematic_holds_the_nets():
    require_nets(ROOT / "cells" / "spice" / f"{CELL}.spice", CELL, ic_nets(BENCH.read_text()))


def test_netlist_without_a_net_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    # continuation lines count, a net outside the subcircuit does not
    netlist.write_text(f".subckt {CELL} A0 A1 RESET_B S VGND VNB VPB VPWR X\nX0 hs hsb VGND VNB sky130_fd_pr__nfet_01v8\n"
                       "+ w=0.42 l=0.15\nX1 en1b\n+ m2_12 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n"
                       "X2 hs_piece g VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n")
    require_nets(netlist, CELL, {"hs", "hsb", "en1b", "m2_12"})
    with pytest.raises(NetlistError, match=r"mesa_clk__mux2_1 has no net g, which the .ic"):
        require_nets(netlist, CELL, {"hs", "g"})


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt other A X\n.ends\n")
    with pytest.raises(NetlistError, match="no subcircuit mesa_clk__mux2_1"):
        require_nets(netlist, CELL, {"hs"})
    with pytest.raises(NetlistError, match="no such netlist"):
        require_nets(tmp_path / "absent.spice", CELL, {"hs"})


# the bench on the extracted netlist

@pytest.fixture(scope="module")
def extracted() -> Path:
    """The netlist that signoff extracts from the current layout, written afresh under build/stopped."""
    return extract_afresh([CELL], FOLDER, "stopped clock")[CELL]


@pytest.fixture(scope="module")
def simulated(extracted) -> tuple[Path, str]:
    folder = FOLDER / "tt"
    print(f"stopped clock: ngspice at tt on {extracted}", flush=True)
    output, seconds = simulate(extracted, folder)
    print(f"stopped clock: ngspice took {seconds:.1f} s", flush=True)
    return folder, output


@pytest.mark.parametrize("instance", INSTANCES)
def test_x_follows_a0_after_reset(simulated, instance):
    folder, _ = simulated
    vdd = corner("tt").vdd
    rising, falling = crossings(*read_waveform(folder / f"x_{instance}.txt"), vdd / 2)
    print(f"{instance}: X rises at {', '.join(ns(moment) for moment in rising) or 'no time'}")
    print(f"{instance}: X falls at {', '.join(ns(moment) for moment in falling) or 'no time'}")

    windows, matches = check_instance(folder, instance, vdd)
    for window in windows:
        print(f"{instance}: {window.kind} from {ns(window.start)} to {ns(window.stop)}")
    for a0, seen in matches:
        print(f"{instance}: A0 {ns(a0.rise)} to {ns(a0.fall)}, X {ns(seen.rise)} to {ns(seen.fall)}, "
              f"delays {(seen.rise - a0.rise) * 1e12:.1f} ps and {(seen.fall - a0.fall) * 1e12:.1f} ps")


@pytest.mark.parametrize("instance", INSTANCES)
def test_held_select_waits_on_the_stopped_side(simulated, instance):
    _, output = simulated
    vdd = corner("tt").vdd
    start = INSTANCES[instance][1]
    for probe, expected in HS_PROBES.items():
        value = printed(output, f"{instance}_hs_{probe}")
        wanted = expected[start]
        print(f"{instance}: hs at {probe} is {value:.3f} V, expected {'high' if wanted else 'low'}")
        assert (value > HIGH * vdd) if wanted else (value < LOW * vdd), f"{instance}: hs at {probe}"
