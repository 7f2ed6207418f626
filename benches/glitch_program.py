"""Glitch bench generator"""

import argparse
import bisect
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

CELL = "mesa_clk__mux2_1"
DECK = Path(__file__).with_name("glitch.sp")
PORTS = ("A0", "A1")

# Times are in ns. RAMP is the 0 to 100 % ramp of a 50 ps slew from 20 to 80 %, as in the duty bench.
RAMP = 0.05 / 0.6
RAMP_TEXT = "50p / 0.6"
LOAD = "5f"
STEP = "50p"
PHASES = 16
STAGES = (1, 2, 3, 4)

# The model takes a change of S or of an enable as seen by a falling edge only once SETTLE has passed.
# An edge within SETTLE after a change may sample either way, so the model marks it as unsure and moves
# the later way, which never makes a handover look shorter than it is.
SETTLE = 1.0
REVERSAL_DELAY = 0.3
TAIL = 20.0
TRIES = 20

# held-select case: A1 falls at HELD_EDGE, S returns 0.3 ns later and A0 falls 0.7 ns later
HELD_EDGE = 10.0
HELD_RELEASE = 5.0


class ScheduleError(RuntimeError):
    """The model can't place a switch as the bench needs it."""


@dataclass(frozen=True)
class Clock:
    port: str
    period: float
    first_fall: float

    def falls(self, end: float) -> list[float]:
        count = math.floor((end - self.first_fall) / self.period) + 1
        return [self.first_fall + index * self.period for index in range(max(count, 0))]

    def rise_after(self, time: float) -> float:
        """The first 50 % rising crossing at or after time."""
        first = self.first_fall + self.period / 2
        index = max(0, math.ceil((time - first) / self.period - 1e-9))
        return first + index * self.period

    def source(self, end: float) -> str:
        # Start high, so the first edge is the first fall. Stop high after the last fall before end,
        # so an instance that has finished adds no edges to the rest of the run.
        timing = f"{ns(self.first_fall - RAMP / 2)} {{ramp}} {{ramp}} {ns(self.period / 2 - RAMP)} {ns(self.period)}"
        return f"pulse({{vdd}} 0 {timing} {len(self.falls(end))})"


@dataclass(frozen=True)
class Move:
    """A synchroniser stage that a falling edge changed. value is the stage's request: 1 asks for the clock."""

    time: float
    side: int
    stage: int
    value: int

    @property
    def step(self) -> int:
        """Place in a handover: 1 and 2 on the side given up, 3 and 4 on the side taken."""
        return self.stage if self.value == 0 else self.stage + 2

    def __str__(self) -> str:
        return f"{PORTS[self.side]} stage {self.stage} to {self.value} at {self.time:.3f} ns"


@dataclass
class Trace:
    moves: list[Move]
    unsure: list[tuple[float, int]]
    held: list[tuple[float, int]]
    settled: bool


@dataclass
class Switch:
    kind: str
    number: int
    time: float
    value: int
    edges: list[Move]
    finish: float
    back: float | None = None
    unsure: list[tuple[float, int]] = field(default_factory=list)

    def __str__(self) -> str:
        move = f"S {1 - self.value} to {self.value} at {self.time:.3f} ns"
        if self.kind == "phase":
            return f"phase switch {self.number}/{PHASES}, {move}"
        if self.kind == "reversal":
            return f"reversal at step {self.number}, {move} and back at {self.back:.3f} ns"
        return f"held-select case, {move}"


@dataclass
class Instance:
    name: str
    clocks: tuple[Clock, Clock]
    select: int
    release: float
    changes: list[tuple[float, int]] = field(default_factory=list)
    switches: list[Switch] = field(default_factory=list)
    end: float = 0.0

    @property
    def half_period(self) -> float:
        return min(clock.period for clock in self.clocks) / 2

    @property
    def level(self) -> int:
        return self.changes[-1][1] if self.changes else self.select

    @property
    def waveform(self) -> str:
        return f"{self.name}_x.txt"

    def node(self, port: str) -> str:
        return f"{self.name}_{port.lower()}"

    def trace(self, changes: list[tuple[float, int]] | None = None) -> Trace:
        changes = self.changes if changes is None else changes
        # A reversal holds two handovers, each under four periods of the slower clock.
        last = max([self.release, *(time for time, _ in changes)])
        return simulate(self.clocks, self.select, self.release, changes, last + 10 * max(clock.period for clock in self.clocks))

    def switch_at(self, time: float) -> Switch | None:
        """The last switch at or before time."""
        started = [switch for switch in self.switches if switch.time <= time]
        return started[-1] if started else None


def ns(time: float) -> str:
    return f"{time:.6f}".rstrip("0").rstrip(".") + "n"


# behavioural model of the handover

def request(state: tuple[bool, int, int, int], side: int) -> int | None:
    reset, held, enable0, enable1 = state
    if reset:
        return None
    return int(not held and not enable1) if side == 0 else int(held and not enable0)


def simulate(clocks: tuple[Clock, Clock], select: int, release: float, changes: list[tuple[float, int]], end: float) -> Trace:
    """Stage moves of the mux from reset, S given by select and then by changes of (time, value)."""
    # A change at the time of an edge goes first, so that the edge counts as unsure.
    events = [(release, 0, 0)] + [(time, 1, value) for time, value in changes]
    events += [(time, 2, side) for side, clock in enumerate(clocks) for time in clock.falls(end)]
    events.sort(key=lambda event: event[:2])

    reset, level, held = True, select, select
    stages = [[0, 0], [0, 0]]
    times, states = [-math.inf], [(True, held, 0, 0)]
    moves, unsure, held_changes = [], [], []

    for time, kind, detail in events:
        if kind == 0:
            reset = False
        elif kind == 1:
            level = detail
        elif not reset:
            # take the request as it stood SETTLE before the edge
            side = detail
            late = states[bisect.bisect_right(times, time - SETTLE) - 1]
            early = states[-1]
            first, second = stages[side]
            taken = request(late, side)
            taken = first if taken is None else taken
            if request(early, side) != taken:
                unsure.append((time, side))
            for stage, (old, new) in enumerate(zip((first, second), (taken, first)), 1):
                if old != new:
                    moves.append(Move(time, side, stage, new))
            stages[side] = [taken, first]

        # update the held select, open during reset or once the side it names is enabled
        if (reset or stages[held][1]) and held != level:
            held = level
            held_changes.append((time, held))
        state = (reset, held, stages[0][1], stages[1][1])
        if state != states[-1]:
            times.append(time)
            states.append(state)

    settled = held == level and stages[held] == [1, 1] and stages[1 - held] == [0, 0]
    return Trace(moves, unsure, held_changes, settled)


def finish(trace: Trace, after: float) -> float:
    if not trace.settled:
        raise ScheduleError(f"the model has not settled after the switch at {after:.3f} ns")
    return max([after, *(move.time for move in trace.moves)]) + SETTLE


def handover(trace: Trace, time: float, old: int) -> list[Move]:
    """The four stage moves that follow a switch away from side old."""
    edges = [move for move in trace.moves if move.time > time][:4]
    expected = [(old, 1, 0), (old, 2, 0), (1 - old, 1, 1), (1 - old, 2, 1)]
    if [(move.side, move.stage, move.value) for move in edges] != expected:
        raise ScheduleError(f"the switch at {time:.3f} ns does not start a handover from {PORTS[old]}: {', '.join(map(str, edges))}")
    return edges


# schedule of S

def phase_switch(instance: Instance, number: int, ready: float) -> float:
    """Switch S at number/PHASES of A0's period after a rising edge of A0, at or after ready."""
    clock = instance.clocks[0]
    offset = number * clock.period / PHASES
    time = clock.rise_after(ready - offset) + offset
    old = instance.level
    trace = instance.trace(instance.changes + [(time, 1 - old)])
    edges = handover(trace, time, old)
    unsure = [(edge, side) for edge, side in trace.unsure if time <= edge <= edges[-1].time]
    instance.changes.append((time, 1 - old))
    done = finish(trace, time)
    instance.switches.append(Switch("phase", number, time, 1 - old, edges, done, unsure=unsure))
    return done


def reversal(instance: Instance, step: int, ready: float) -> float:
    """Switch S on a rising edge of the selected clock, and switch it back just after the edge of the given step."""
    old = instance.level
    clock = instance.clocks[old]
    time = clock.rise_after(ready)

    # find a switch whose handover has no edge that may sample either way
    for _ in range(TRIES):
        trace = instance.trace(instance.changes + [(time, 1 - old)])
        edges = handover(trace, time, old)
        if not any(time <= edge <= edges[-1].time for edge, _ in trace.unsure):
            break
        time = clock.rise_after(time + clock.period / 2)
    else:
        raise ScheduleError(f"no switch from {PORTS[old]} within {TRIES} periods after {ready:.3f} ns has a sure handover")

    back = edges[step - 1].time + REVERSAL_DELAY
    instance.changes += [(time, 1 - old), (back, old)]
    trace = instance.trace()
    done = finish(trace, back)
    instance.switches.append(Switch("reversal", step, time, 1 - old, edges, done, back=back))
    return done


def switching() -> Instance:
    clocks = (Clock("A0", 10.0, 2.0), Clock("A1", 7.3, 4.1))
    instance = Instance("switch", clocks, select=0, release=15.5)
    ready = finish(instance.trace(), instance.release)

    # The reversals from A1 follow the first phase switch, which leaves A1 selected.
    for step in STAGES:
        ready = reversal(instance, step, ready)
    ready = phase_switch(instance, 0, ready)
    for step in STAGES:
        ready = reversal(instance, step, ready)
    for number in range(1, PHASES):
        ready = phase_switch(instance, number, ready)
    instance.end = ready + TAIL
    return instance


def held_select() -> Instance:
    clocks = (Clock("A0", 7.0, HELD_EDGE + 0.7), Clock("A1", 10.0, HELD_EDGE))
    instance = Instance("held", clocks, select=1, release=HELD_RELEASE, changes=[(HELD_EDGE + 0.3, 0)])
    trace = instance.trace()
    done = finish(trace, HELD_EDGE)
    instance.switches.append(Switch("held", 0, HELD_EDGE + 0.3, 0, trace.moves, done, unsure=trace.unsure))
    instance.end = done + TAIL
    return instance


def instances() -> list[Instance]:
    return [switching(), held_select()]


# deck

def select_source(instance: Instance) -> list[str]:
    level = "{vdd}" if instance.select else "0"
    lines = [f"v{instance.node('s')} {instance.node('s')} 0 pwl(0 {level}"]
    for time, value in instance.changes:
        new = "{vdd}" if value else "0"
        lines += [f"+ {ns(time - RAMP / 2)} {level}", f"+ {ns(time + RAMP / 2)} {new}"]
        level = new
    return lines + ["+ )"]


def instance_lines(instance: Instance) -> list[str]:
    a0, a1 = instance.clocks
    node = instance.node
    lines = [f"* {instance.name}: A0 {a0.period:g} ns, A1 {a1.period:g} ns, RESET_B released at {instance.release:g} ns with S at {instance.select}"]
    for switch in instance.switches:
        lines.append(f"* {switch}")
        lines.append(f"*   model: {'; '.join(map(str, switch.edges))}")
        for edge, side in switch.unsure:
            lines.append(f"*   the {PORTS[side]} edge at {edge:.3f} ns may sample either way")
    lines += [
        f"v{node('a0')} {node('a0')} 0 {a0.source(instance.end)}",
        f"v{node('a1')} {node('a1')} 0 {a1.source(instance.end)}",
        f"v{node('reset_b')} {node('reset_b')} 0 pwl(0 0 {ns(instance.release - RAMP / 2)} 0 {ns(instance.release + RAMP / 2)} {{vdd}})",
        *select_source(instance),
        f"x{instance.name} {node('a0')} {node('a1')} {node('reset_b')} {node('s')} vgnd vgnd vpwr vpwr {node('x')} {CELL}",
        f"c{instance.name} {node('x')} 0 {LOAD}",
    ]
    return lines


def deck(built: list[Instance] | None = None) -> str:
    built = instances() if built is None else built
    end = max(instance.end for instance in built)
    lines = [
        f"* {CELL} glitch bench, generated by benches/glitch_program.py: edit that and run it to rewrite this deck",
        "* S is switched at 16 phases of A0, counted from the 50 % point of its rising edge, each switch once the",
        "* last handover has finished. S is also switched back just after each edge that moves a synchroniser",
        "* stage, in both directions (steps 1 and 2 on the side given up, 3 and 4 on the side taken). A second",
        "* instance runs the held-select case. The model lines give the edges at which the generator's model",
        f"* moves each stage, where an edge within {SETTLE:g} ns after a change may sample either way.",
        "* benches/glitch_pulses.py reads X of both instances.",
        f".param ramp={{{RAMP_TEXT}}}",
        "",
        "vpwr vpwr 0 {vdd}",
        "vgnd vgnd 0 0",
    ]
    for instance in built:
        lines += ["", *instance_lines(instance)]
    lines += ["", f".tran {STEP} {ns(end)}", "", ".control"]
    lines += ["* Print times to 12 digits, since fewer can print two steps near a breakpoint alike.", "set numdgt=12", "run"]
    lines += [f"wrdata {instance.waveform} v({instance.node('x')})" for instance in built]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=f"Write the glitch bench of {CELL}.")
    parser.add_argument("--out", type=Path, default=DECK, help="deck to write")
    args = parser.parse_args(argv)

    built = instances()
    args.out.write_text(deck(built))
    for instance in built:
        print(f"{instance.name}: {len(instance.switches)} switches, {len(instance.changes)} changes of S, ends at {instance.end:.3f} ns")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
