"""What is simulated for each cell"""

import itertools
from dataclasses import dataclass

import numpy as np

from .bench import MAX_STEP, RAMP_PER_SLEW, Bench, CharacteriseError, Waves
from .measure import Timeline, full_swing_margin, glitch_margin, input_charge, output_edge, push_out_margin, settled, slowest, supply_energy
from .plan import (CENTRE, CONSTRAINT_LOAD, CONSTRAINT_SLEWS, LOADS, PERIOD_CYCLES, PERIOD_LOAD, PERIOD_SLEW, PUSH_OUT, SLEWS)
from .search import SearchError, secant

LEAD = 50e-12  # quiet time before the first ramp
RESOLUTION = 8e-12  # s, constraint and pulse searches, at tt; twice that at ss
RETRIES = 2  # longer windows tried when an output has not settled
NEAR = 0.5  # a search may end once the working end is within this share of its limit
SEARCH_STEP = 20e-12  # s, largest time step of constraint and pulse runs, whose delays are 370 ps and longer
WINDOW = 1.6  # nominal delays given to a node to settle after the later edge of a search run
WIDE, NARROW = (0.15, 60e-12), (0.05, 25e-12)  # half brackets about a neighbour's value and about a prediction: share, least


class Unsettled(Exception):
    """An output had not reached its rail when the window closed."""


@dataclass
class Edge:
    delay: float
    slew: float


class Recipe:
    """Shared machinery: windows that grow until outputs settle, edge measurements, energies."""

    inputs: list[str] = []
    outputs: list[str] = []
    nodes: list[str] = []
    slope = 25e-12 / 1e-15  # settling time per farad of load, s/F
    data_path = 2  # the slowest data path that a constraint search allows for, in delays of the stage that takes it

    def __init__(self, bench: Bench, corner: str, progress=print):
        self.bench, self.corner, self.vdd, self.progress = bench, corner, bench.vdd, progress
        self.scale = 1.0 if corner == "tt" else 2.0  # slow corner windows
        self.leak = 0.0

    def settle(self, load: float, attempt: int) -> float:
        """Time given to an output edge to settle, from the clock or data edge."""
        return self.scale * (0.8e-9 + self.slope * load) * 2 ** attempt

    def repeat(self, run):
        """run(attempt) with longer windows while it raises Unsettled."""
        for attempt in range(RETRIES + 1):
            try:
                return run(attempt)
            except Unsettled as error:
                last = error
        raise CharacteriseError(f"{self.bench.cell} at {self.corner}: {last}")

    def edge(self, waves: Waves, timeline: Timeline, at: int, pin: str, level: int, until: float) -> Edge:
        """The output edge that input edge number at makes, which must settle by time until."""
        middle = timeline.edges[at][1]
        time, width = output_edge(waves, pin, self.vdd, level, self.ramp_start(timeline, at))
        if not np.isfinite(time) or time > until or not np.isfinite(width) or not settled(waves, pin, self.vdd, level, until):
            raise Unsettled(f"{pin} did not settle {'high' if level else 'low'} after edge {at} ({timeline.edges[at][0]})")
        return Edge(time - middle, width)

    def energy(self, waves: Waves, start: float, stop: float) -> float:
        return supply_energy(waves, self.vdd, start, stop, self.bench.ports) - self.leak * (stop - start)

    def ramp_start(self, timeline: Timeline, at: int) -> float:
        _, middle, slew, _ = timeline.edges[at]
        return middle - slew * RAMP_PER_SLEW / 2

    def leakage_states(self) -> list[tuple[str, dict[str, int], dict[str, float]]]:
        return []

    def leakage(self) -> list[dict]:
        found = []
        for when, levels, state in self.leakage_states():
            watts, _ = self.bench.leakage({pin: level * self.vdd for pin, level in levels.items()}, state)
            found.append({"when": when, "value": watts})
            self.progress(f"leakage {when}: {watts * 1e12:.3g} pW")
        return found

    def typical_leakage(self):
        states = self.leakage_states()
        if states:
            when, levels, state = states[0]
            self.leak, _ = self.bench.leakage({pin: level * self.vdd for pin, level in levels.items()}, state)

    # searches

    def search(self, function, low: float, high: float, warm: float | None, what: str, floor: bool = False,
               tolerance: float = 0.0, ramps: float = 0.0) -> float:
        """The least offset or width at which function(x) >= 0, the cell working. With floor, a cell that
        works at low gives low: a pulse can't be shorter than its own edges. The resolution grows with the
        ramps of the edges involved."""
        resolution = max(RESOLUTION * self.scale, 0.01 * ramps)
        if floor:
            at_floor = function(low)
            if at_floor >= 0:
                return low
        known = {}
        if warm is not None:
            warm, extra, (share, least) = warm if isinstance(warm, tuple) else (warm, 0.0, WIDE)
            span = max(share * abs(warm) * self.scale, least * self.scale, extra)
            start, end = (max(warm - span, low) if floor else warm - span), warm + span
            known = {start: function(start), end: function(end)}
            if (known[start] >= 0) != (known[end] >= 0):
                try:
                    return secant(function, start, end, resolution, ends=(known[start], known[end]), tolerance=tolerance).value
                except SearchError as error:
                    raise CharacteriseError(f"{self.bench.cell} at {self.corner}, {what}: {error}") from None
            # the neighbour's bracket missed, so the search goes on from its nearer end to the wide bracket's other end
            if known[end] < 0:
                low = max(low, end)
                high = max(high, low + 2 * span)
            else:
                high = min(high, start)
                low = low if floor else min(low, high - 2 * span)
        if floor:
            known.setdefault(low, at_floor)
        # a pulse as long as the delay it starts should do; once more as long again if it does not
        if floor and known.setdefault(high, function(high)) < 0:
            high = high + (high - low)
        ends = tuple(known[x] if x in known else function(x) for x in (low, high))
        try:
            return secant(function, low, high, resolution, ends=ends, tolerance=tolerance).value
        except SearchError as error:
            raise CharacteriseError(f"{self.bench.cell} at {self.corner}, {what}: {error}") from None


    def table(self, name: str, search_at) -> list[list[float]]:
        """A three-by-three constraint table: related slew along rows, constrained slew along columns. A point with
        neighbours on both axes starts from their sum less their corner (the slews move these constraints almost
        additively), with a narrow bracket; others start from one neighbour, with a bracket widened by a third of
        the change in the ramps."""
        values = []
        for row, related in enumerate(CONSTRAINT_SLEWS):
            values.append([])
            for column, constrained in enumerate(CONSTRAINT_SLEWS):
                if row and column:
                    guess = values[row - 1][column] + values[row][column - 1] - values[row - 1][column - 1]
                    warm = (guess, 0.0, NARROW)
                elif row or column:
                    before = values[row][column - 1] if column else values[row - 1][0]
                    moved = (constrained - CONSTRAINT_SLEWS[column - 1]) if column else (related - CONSTRAINT_SLEWS[row - 1])
                    warm = (before, 0.3 * moved * RAMP_PER_SLEW, WIDE)
                else:
                    warm = None
                values[row].append(search_at(related, constrained, warm))
                self.progress(f"{name}: related {related * 1e12:.0f} ps, constrained {constrained * 1e12:.0f} ps: "
                              f"{values[row][column] * 1e12:.1f} ps")
        return values

    def bracket(self, related: float, constrained: float, nominal: float = 0.0, ahead: bool = True) -> tuple[float, float]:
        """The bracket of a search that has no neighbour to start from, wide enough for both ramps and for a data
        path data_path times as slow as the nominal delay of the stage that takes it. A setup or recovery (ahead)
        lies mostly before the clock edge; a hold or removal, which the same slow path pushes the other way, mostly
        after it."""
        half = (related + constrained) * RAMP_PER_SLEW / 2
        near, far = 0.2e-9 * self.scale + half, max(0.4e-9 * self.scale, self.data_path * nominal) + half
        return (-near, far) if ahead else (-far, near)

    def pulse_starts(self, pin: str, high: int) -> list:
        """The states before a pulse from which the recipe's pulse() is run; the pulse width is the longest found."""
        return [None]

    def pulse_tables(self, cases: list[tuple[str, int]]) -> list[dict]:
        """The shortest high (1) or low (0) pulse of each pin at each constraint slew, from the recipe's own pulse(),
        searched from each of its starts; the longest of these is written."""
        found, warm = [], {}
        for pin, high in cases:
            key = "rise_constraint" if high else "fall_constraint"
            values = []
            for slew in CONSTRAINT_SLEWS:
                widths = []
                for start in self.pulse_starts(pin, high):
                    nominal = self.pulse(pin, high, slew, 3 * self.settle(CONSTRAINT_LOAD, 0), None, start)
                    least = slew * RAMP_PER_SLEW + 1e-12
                    long_pulse = least + nominal
                    what = f"{'high' if high else 'low'} pulse of {pin}" + (f" from {self.describe_start(start)}" if start else "")
                    value = self.search(lambda width: self.pulse(pin, high, slew, width, nominal, start), least, long_pulse,
                                        warm.get((pin, high, start)), what, floor=True,
                                        tolerance=NEAR * PUSH_OUT * nominal, ramps=slew * RAMP_PER_SLEW)
                    warm[pin, high, start] = value
                    widths.append(value)
                    self.progress(f"{what} at slew {slew * 1e12:.0f} ps: {value * 1e12:.1f} ps")
                values.append(max(widths))
            found.append({"pin": pin, "key": key, "values": values})
        return found

    def describe_start(self, start) -> str:
        return str(start)


def table_step(slew: float, load: float) -> float | None:
    """Largest time step of a table point: twice the bench's at the two heaviest loads, whose output edges last
    hundreds of picoseconds. A slow input slew alone does not slow the output: at 0.43 ns and 0.5 fF the delay
    cell's X falls in 33 ps, which a 20 ps step measured 13 % long."""
    return 2 * MAX_STEP if load >= LOADS[3] else None


def tables_of(points: dict, key: str, edge: str) -> list[list[float]]:
    return [[points[slew, load][key][edge] for load in range(len(LOADS))] for slew in range(len(SLEWS))]


class Delay(Recipe):
    """A non-inverting delay: A to X."""

    inputs, outputs = ["A"], ["X"]

    def leakage_states(self):
        return [("!A", {"A": 0}, {}), ("A", {"A": 1}, {})]

    def tables(self) -> dict:
        self.typical_leakage()
        points = {}
        for (s, slew), (c, load) in itertools.product(enumerate(SLEWS), enumerate(LOADS)):
            points[s, c] = self.repeat(lambda attempt: self._point(slew, load, attempt))
        self.progress(f"A to X: {len(points)} points, centre rise {points[CENTRE, CENTRE]['delay']['rise'] * 1e12:.1f} ps")
        light = points[CENTRE, 0]
        return {
            "arcs": [{"pin": "X", "related": "A", "type": "combinational", "sense": "positive_unate",
                      "tables": {f"cell_{edge}": tables_of(points, "delay", edge) for edge in ("rise", "fall")}
                      | {f"{edge}_transition": tables_of(points, "slew", edge) for edge in ("rise", "fall")}}],
            "power": [{"pin": "X", "related": "A", "tables": {f"{edge}_power": tables_of(points, "energy", edge) for edge in ("rise", "fall")}}],
            "capacitance": {"A": {"rise": light["charge"]["rise"] / self.vdd, "fall": light["charge"]["fall"] / self.vdd}},
            "leakage": self.leakage(),
        }

    def _point(self, slew: float, load: float, attempt: int) -> dict:
        window, ramp = self.settle(load, attempt) + 0.5e-9 * self.scale, slew * RAMP_PER_SLEW
        timeline = Timeline(self.vdd, {"A": 0})
        rise = LEAD + ramp / 2
        timeline.edge("A", rise, slew)
        timeline.edge("A", rise + ramp + window, slew)
        stop = rise + 2 * (ramp + window)
        waves = self.bench.transient(timeline.sources(), {"X": load}, {}, stop, step=table_step(slew, load))
        starts = [self.ramp_start(timeline, at) for at in (0, 1)]
        up = self.edge(waves, timeline, 0, "X", 1, starts[1])
        down = self.edge(waves, timeline, 1, "X", 0, stop)
        rising = self.energy(waves, starts[0], starts[1]) - load * self.vdd ** 2
        falling = self.energy(waves, starts[1], stop)
        return {"delay": {"rise": up.delay, "fall": down.delay}, "slew": {"rise": up.slew, "fall": down.slew},
                "energy": {"rise": rising, "fall": falling},
                "charge": {"rise": input_charge(waves, "A", starts[0], starts[1]), "fall": -input_charge(waves, "A", starts[1], stop)}}


def flop_state(q: int, clock: int, vdd: float, reset: int = 1) -> dict[str, float]:
    """Node voltages of the divider's flip-flop holding q (s2 = not q), for its clock low or high. RESET_B low
    forces s2 and m2 high (q = 0), and each closed latch's keeper follows."""
    if not reset:
        levels = {"s1": 0, "s2": 1, "m1": 0 if clock else 1, "m2": 1}
    elif clock:
        levels = {"s1": q, "s2": 1 - q, "m1": q, "m2": 1 - q}
    else:
        levels = {"s1": q, "s2": 1 - q, "m1": 1 - q, "m2": q}
    return {node: level * vdd for node, level in levels.items()}


class Divider(Recipe):
    """Divide-by-2 with RESET_B low clearing Q: CLK to Q on the rising edge, RESET_B to Q clear."""

    inputs, outputs, nodes = ["CLK", "RESET_B"], ["Q"], ["s1", "s2", "m1", "m2"]
    slope = 30e-12 / 1e-15

    def state(self, q: int, clock: int, reset: int = 1) -> dict[str, float]:
        return flop_state(q, clock, self.vdd, reset)

    def leakage_states(self):
        found = []
        for clock, reset, q in itertools.product((0, 1), (1, 0), (0, 1)):
            if reset or not q:
                when = "&".join(["CLK" if clock else "!CLK", "RESET_B" if reset else "!RESET_B", "Q" if q else "!Q"])
                found.append((when, {"CLK": clock, "RESET_B": reset}, self.state(q, clock, reset)))
        return found

    # delay tables, energies and capacitances

    def tables(self) -> dict:
        self.typical_leakage()
        points = {}
        for (s, slew), (c, load) in itertools.product(enumerate(SLEWS), enumerate(LOADS)):
            points[s, c] = self.repeat(lambda attempt: self._point(slew, load, attempt))
            self.progress(f"CLK to Q at slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF: "
                          f"rise {points[s, c]['delay']['rise'] * 1e12:.1f} ps, fall {points[s, c]['delay']['fall'] * 1e12:.1f} ps")
        light = points[CENTRE, 0]

        def per_slew(key, edge):
            return [float(np.mean([points[s, c][key][edge] for c in range(len(LOADS))])) for s in range(len(SLEWS))]

        return {
            "arcs": [
                {"pin": "Q", "related": "CLK", "type": "rising_edge", "sense": "non_unate",
                 "tables": {f"cell_{edge}": tables_of(points, "delay", edge) for edge in ("rise", "fall")}
                 | {f"{edge}_transition": tables_of(points, "slew", edge) for edge in ("rise", "fall")}},
                {"pin": "Q", "related": "RESET_B", "type": "clear", "sense": "positive_unate",
                 "tables": {"cell_fall": tables_of(points, "delay", "clear"), "fall_transition": tables_of(points, "slew", "clear")}},
            ],
            "power": [
                {"pin": "Q", "related": "CLK", "tables": {f"{edge}_power": tables_of(points, "energy", edge) for edge in ("rise", "fall")}},
                {"pin": "Q", "related": "RESET_B", "tables": {"fall_power": tables_of(points, "energy", "clear")}},
                {"pin": "CLK", "tables": {"rise_power": per_slew("quiet", "clock_rise"), "fall_power": per_slew("quiet", "clock_fall")}},
                {"pin": "RESET_B", "tables": {"rise_power": per_slew("quiet", "reset_rise"), "fall_power": per_slew("quiet", "reset_fall")}},
            ],
            "capacitance": {pin: {"rise": light["charge"][f"{pin}_rise"] / self.vdd, "fall": light["charge"][f"{pin}_fall"] / self.vdd}
                            for pin in self.inputs},
            "leakage": self.leakage(),
        }

    def _point(self, slew: float, load: float, attempt: int) -> dict:
        window, ramp = self.settle(load, attempt), slew * RAMP_PER_SLEW
        step = ramp + window
        timeline = Timeline(self.vdd, {"CLK": 0, "RESET_B": 1})
        events = [("CLK", "Q", 1), ("CLK", None, None), ("CLK", "Q", 0), ("CLK", None, None), ("CLK", "Q", 1),
                  ("RESET_B", "Q", 0), ("CLK", None, None), ("CLK", None, None), ("RESET_B", None, None), ("RESET_B", None, None)]
        for at, (pin, _, _) in enumerate(events):
            timeline.edge(pin, LEAD + ramp / 2 + at * step, slew)
        stop = LEAD + len(events) * step
        waves = self.bench.transient(timeline.sources(), {"Q": load}, self.state(0, 0), stop, step=table_step(slew, load))
        starts = [self.ramp_start(timeline, at) for at in range(len(events))] + [stop]
        edges = {at: self.edge(waves, timeline, at, "Q", level, starts[at + 1]) for at, (_, out, level) in enumerate(events) if out}
        quiet = {name: self.energy(waves, starts[at], starts[at + 1])
                 for name, at in (("clock_fall", 1), ("clock_rise", 7), ("reset_rise", 8), ("reset_fall", 9))}
        for at in (1, 3, 6, 7, 8, 9):
            low, high = waves.span("v(Q)", starts[at], starts[at + 1])
            if high - low > 0.1 * self.vdd:
                raise CharacteriseError(f"Q moved by {high - low:.3g} V after quiet edge {at} of {events[at][0]}")
        wire = load * self.vdd ** 2
        return {"delay": {"rise": edges[0].delay, "fall": edges[2].delay, "clear": edges[5].delay},
                "slew": {"rise": edges[0].slew, "fall": edges[2].slew, "clear": edges[5].slew},
                "energy": {"rise": self.energy(waves, starts[0], starts[1]) - wire, "fall": self.energy(waves, starts[2], starts[3]),
                           "clear": self.energy(waves, starts[5], starts[6])},
                "quiet": quiet,
                "charge": {"CLK_rise": input_charge(waves, "CLK", starts[0], starts[1]),
                           "CLK_fall": -input_charge(waves, "CLK", starts[1], starts[2]),
                           "RESET_B_rise": input_charge(waves, "RESET_B", starts[8], starts[9]),
                           "RESET_B_fall": -input_charge(waves, "RESET_B", starts[9], starts[10])}}

    # recovery and removal of RESET_B against the rising clock

    def nominal(self, slew: float, attempt: int = 0) -> float:
        """CLK to Q rising with RESET_B long released, from Q low."""
        ramp, window = slew * RAMP_PER_SLEW, self.settle(CONSTRAINT_LOAD, attempt)
        timeline = Timeline(self.vdd, {"CLK": 0, "RESET_B": 1})
        timeline.edge("CLK", LEAD + ramp / 2, slew)
        stop = LEAD + ramp + window
        waves = self.bench.transient(timeline.sources(), {"Q": CONSTRAINT_LOAD}, self.state(0, 0), stop, step=SEARCH_STEP)
        return self.edge(waves, timeline, 0, "Q", 1, stop).delay

    def release(self, clock_slew: float, reset_slew: float, offset: float, nominal: float | None, window: float) -> float:
        """RESET_B released offset before the rising clock edge (after it, if offset < 0).
        With nominal, the share of the push-out left: positive while CLK to Q is within 5 % of nominal.
        Without, the margin by which Q stays cleared: positive while Q stays under a tenth of the swing."""
        ramps = clock_slew * RAMP_PER_SLEW, reset_slew * RAMP_PER_SLEW
        timeline = Timeline(self.vdd, {"CLK": 0, "RESET_B": 0})
        first = LEAD + max(ramps) / 2
        reset_at, clock_at = (first, first + offset) if offset >= 0 else (first - offset, first)
        timeline.edge("RESET_B", reset_at, reset_slew)
        timeline.edge("CLK", clock_at, clock_slew)
        stop = max(reset_at, clock_at) + max(ramps) + window
        waves = self.bench.transient(timeline.sources(), {"Q": CONSTRAINT_LOAD}, self.state(0, 0, 0), stop, step=SEARCH_STEP)
        if nominal is None:
            return glitch_margin(waves.span("v(Q)", clock_at - ramps[0] / 2, stop)[1], self.vdd)
        time, _ = output_edge(waves, "Q", self.vdd, 1, clock_at - ramps[0] / 2)
        return push_out_margin(nominal, time - clock_at, PUSH_OUT)

    def reset(self) -> dict:
        nominals = {slew: self.repeat(lambda attempt: self.nominal(slew, attempt)) for slew in CONSTRAINT_SLEWS}
        recovery = self.table("recovery of RESET_B", lambda clock, reset, warm: self.search(
            lambda offset: self.release(clock, reset, offset, nominals[clock], WINDOW * nominals[clock]), *self.bracket(clock, reset, nominals[clock]), warm, "recovery",
            tolerance=NEAR * PUSH_OUT * nominals[clock], ramps=(clock + reset) * RAMP_PER_SLEW))
        removal = self.table("removal of RESET_B", lambda clock, reset, warm: self.search(
            lambda offset: self.release(clock, reset, -offset, None, WINDOW * nominals[clock]), *self.bracket(clock, reset, nominals[clock], False), warm, "removal",
            tolerance=NEAR * 0.1 * self.vdd, ramps=(clock + reset) * RAMP_PER_SLEW))
        return {"constraints": [
            {"pin": "RESET_B", "related": "CLK", "type": "recovery_rising", "tables": {"rise_constraint": recovery}},
            {"pin": "RESET_B", "related": "CLK", "type": "removal_rising", "tables": {"rise_constraint": removal}}],
            "nominal": {"CLK_Q_rise": nominals}}

    # pulse widths and the minimum period

    # Starts of a pulse, as (Q before it, what came before): Q long held ("settled", the operating point with the
    # four storage nodes set), Q low just after RESET_B was released ("reset"), or Q just after the rising clock
    # edge that toggled it ("toggle"). These leave different charge between series transistors, and with it a
    # different shortest pulse (doc/characterisation.rst, Definitions).
    STARTS = ((0, "settled"), (1, "settled"), (0, "reset"), (0, "toggle"), (1, "toggle"))

    def pulse_starts(self, pin: str, high: int) -> list:
        # a low RESET_B pulse moves Q only from Q high
        return list(self.STARTS) if pin == "CLK" else [start for start in self.STARTS if start[0] == 1]

    def describe_start(self, start) -> str:
        q, history = start
        level = "high" if q else "low"
        return {"settled": f"Q {level} long held", "reset": f"Q {level} after a reset", "toggle": f"Q {level} after a toggle"}[history]

    def pulse(self, pin: str, high: int, slew: float, width: float, nominal: float | None, start: tuple[int, str]) -> float:
        """Share of the push-out left after a pulse of this width: the high or low CLK pulse whose rising edge
        toggles Q, or a low RESET_B pulse that clears a Q that was high. The run starts from the stored state of
        start, or first releases RESET_B or toggles Q, the pulse coming one gap after the last edge. Positive while
        the cell works."""
        q, history = start
        ramp = slew * RAMP_PER_SLEW
        width = max(width, ramp + 1e-13)
        window = WINDOW * nominal if nominal else 1.5 * self.settle(CONSTRAINT_LOAD, 0)
        gap = ramp + self.settle(CONSTRAINT_LOAD, 0)
        clock = 1 - high if pin == "CLK" else 0
        at = LEAD + ramp / 2
        if history == "settled":
            timeline, state, first = Timeline(self.vdd, {"CLK": clock, "RESET_B": 1}), self.state(q, clock), at
        elif history == "reset" and q == 0:
            timeline, state = Timeline(self.vdd, {"CLK": clock, "RESET_B": 0}), self.state(0, clock, 0)
            timeline.edge("RESET_B", at, slew)
            first = at + gap
        elif history == "toggle":
            # from the other Q long held, two clock edges of which one rises
            timeline, state = Timeline(self.vdd, {"CLK": clock, "RESET_B": 1}), self.state(1 - q, clock)
            timeline.edge("CLK", at, slew)
            timeline.edge("CLK", at + gap, slew)
            first = at + 2 * gap
        else:
            raise CharacteriseError(f"no pulse start {start}")
        timeline.edge(pin, first, slew)
        timeline.edge(pin, first + width, slew)
        # a CLK pulse toggles Q at its rising edge; a RESET_B pulse clears Q at its falling one
        measured_at = first + width if pin == "CLK" and not high else first
        level = 1 - q if pin == "CLK" else 0
        stop = first + width + ramp + window
        waves = self.bench.transient(timeline.sources(), {"Q": CONSTRAINT_LOAD}, state, stop, step=SEARCH_STEP)
        if not settled(waves, "Q", self.vdd, q, first - ramp / 2, 0.1):
            raise CharacteriseError(f"Q is not {'high' if q else 'low'} before the pulse of {pin} from {self.describe_start(start)}")
        time, _ = output_edge(waves, "Q", self.vdd, level, measured_at - ramp / 2)
        if nominal is None:
            return time - measured_at
        ends_right = settled(waves, "Q", self.vdd, level, stop, 0.1)
        return push_out_margin(nominal, time - measured_at if ends_right else np.inf, PUSH_OUT)

    def pulses(self) -> dict:
        found = self.pulse_tables([("CLK", 1), ("CLK", 0), ("RESET_B", 0)])
        return {"pulses": found, "min_period": {"CLK": self.minimum_period()}}

    def divides(self, period: float, respond: float = 0.0) -> float:
        """Least margin, over eight whole cycles, by which Q comes within a tenth of the swing of the rail it must
        reach after a rising clock edge, before the next edge can move it (respond after that edge). Positive while
        the cell divides with full swing."""
        ramp = PERIOD_SLEW * RAMP_PER_SLEW
        period = max(period, 2 * ramp + 2e-12)
        timeline = Timeline(self.vdd, {"CLK": 0, "RESET_B": 1})
        rises = [LEAD + ramp / 2 + index * period for index in range(PERIOD_CYCLES + 1)]
        for rise in rises:
            timeline.edge("CLK", rise, PERIOD_SLEW)
            timeline.edge("CLK", rise + period / 2, PERIOD_SLEW)
        stop = rises[-1] + ramp
        waves = self.bench.transient(timeline.sources(), {"Q": PERIOD_LOAD}, self.state(0, 0), stop)
        self.last_waves = waves
        extremes = []
        for index, (rise, following) in enumerate(zip(rises, rises[1:])):
            low, high = waves.span("v(Q)", rise - ramp / 2, min(following + respond, stop))
            extremes.append(high if index % 2 == 0 else low)
        return full_swing_margin(extremes, self.vdd)

    def minimum_period(self) -> float:
        low, high = 0.2e-9 * self.scale, 3e-9 * self.scale
        # the quickest response of Q to a clock edge, from one run at the long period
        self.divides(high)
        ramp = PERIOD_SLEW * RAMP_PER_SLEW
        rises = [LEAD + ramp / 2 + index * high for index in range(PERIOD_CYCLES + 1)]
        waves = self.last_waves
        delays = [output_edge(waves, "Q", self.vdd, (index + 1) % 2, rise - ramp / 2)[0] - rise for index, rise in enumerate(rises[:-1])]
        respond = 0.5 * min(delays)
        low, high = 0.5 * (max(delays) + min(delays)), 0.9 * (max(delays) + min(delays))
        try:
            period = secant(lambda period: self.divides(period, respond), low, high, 10e-12 * self.scale).value
        except SearchError as error:
            raise CharacteriseError(f"{self.bench.cell} at {self.corner}, minimum period: {error}") from None
        self.progress(f"minimum period of CLK: {period * 1e12:.1f} ps")
        return period


def stage_state(q: int, vdd: float, stage: str, m1: int, m2: int) -> dict[str, float]:
    """A synchroniser stage of the mux showing q on its s2 node, with its master's two nodes."""
    levels = {f"s1_{stage}": 1 - q, f"m1_{stage}": m1, f"m2_{stage}": m2}
    return {node: level * vdd for node, level in levels.items()}


class Mux(Recipe):
    """Glitch-free clock mux: X follows A0 or A1 through the side enables, RESET_B clears both sides."""

    inputs, outputs = ["A0", "A1", "S", "RESET_B"], ["X"]
    slope = 45e-12 / 1e-15
    # S reaches a first stage through the held select, a request NAND and a wire across the cell. A probe on the
    # extracted layout at tt gave 0.80 ns from S falling to d1b, 2.2 times the 0.37 ns of the first stage
    data_path = 3
    nodes = ["q01", "s1_01", "m1_01", "m2_01", "en0b", "s1_02", "m1_02", "m2_02", "q11", "s1_11", "m1_11", "m2_11",
             "en1b", "s1_12", "m1_12", "m2_12", "hs", "hsb", "ready", "readyb"]
    names = {"q01": "01", "en0b": "02", "q11": "11", "en1b": "12"}

    def state(self, side: int | None, hs: int, inputs: dict[str, int] | None = None, pending: bool = False) -> dict[str, float]:
        """Side 0 or 1 enabled and settled, or both cleared (side None), with the held select hs, for the input
        levels given (clocks low and RESET_B high by default). With pending, both are cleared and the first stage
        of side hs already holds its request, so that the next falling edge of its clock enables it."""
        inputs = {"A0": 0, "A1": 0, "RESET_B": 1} | (inputs or {})
        levels = {"q01": 1, "en0b": 1, "q11": 1, "en1b": 1} if side is None else \
            {"q01": side, "en0b": side, "q11": 1 - side, "en1b": 1 - side}
        if pending:
            levels["q11" if hs else "q01"] = 0
        data = {"q01": 1 - ((1 - hs) & levels["en1b"]), "en0b": levels["q01"], "q11": 1 - (hs & levels["en0b"]), "en1b": levels["q11"]}
        # ready, the synchronisers' reset, follows RESET_B once the held select has settled
        found = {"hs": hs * self.vdd, "hsb": (1 - hs) * self.vdd, "ready": inputs["RESET_B"] * self.vdd,
                 "readyb": (1 - inputs["RESET_B"]) * self.vdd}
        for node, q in levels.items():
            # A master is open while its clock is high (m1 the inverse of its data) and otherwise holds what its
            # slave shows. RESET_B low, through ready, forces m2 high, and a closed master's keeper then pulls m1 low.
            clock = inputs["A0"] if node in ("q01", "en0b") else inputs["A1"]
            m2 = data[node] if clock else q
            m1 = 1 - data[node] if clock else 1 - m2
            if not inputs["RESET_B"]:
                m2, m1 = 1, m1 if clock else 0
            found[node] = q * self.vdd
            found |= stage_state(q, self.vdd, self.names[node], m1, m2)
        return found

    def leakage_states(self):
        found = []
        for a0, a1, select, reset in itertools.product((0, 1), repeat=4):
            when = "&".join([name if level else f"!{name}" for name, level in (("A0", a0), ("A1", a1), ("S", select), ("RESET_B", reset))])
            levels = {"A0": a0, "A1": a1, "S": select, "RESET_B": reset}
            found.append((when, levels, self.state(select if reset else None, select, levels)))
        return found

    # delay tables, energies and capacitances

    def tables(self) -> dict:
        self.typical_leakage()
        points = {}
        for (s, slew), (c, load) in itertools.product(enumerate(SLEWS), enumerate(LOADS)):
            points[s, c] = [self.repeat(lambda attempt: self._side(side, slew, load, attempt, c == 0)) for side in (0, 1)]
            self.progress(f"A0 and A1 to X at slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF: "
                          f"{points[s, c][0]['delay']['rise'] * 1e12:.1f} and {points[s, c][1]['delay']['rise'] * 1e12:.1f} ps rising")

        def table(side, key, edge, worst=slowest):
            return [[worst(*(points[s, c][one][key][edge] for one in side)) for c in range(len(LOADS))] for s in range(len(SLEWS))]

        def per_slew(side, key, edge):
            return [points[s, 0][side][key][edge] for s in range(len(SLEWS))]

        light = points[CENTRE, 0]
        arcs, power = [], []
        for side, clock in ((0, "A0"), (1, "A1")):
            arcs.append({"pin": "X", "related": clock, "type": "combinational", "sense": "positive_unate",
                         "tables": {f"cell_{edge}": table([side], "delay", edge) for edge in ("rise", "fall")}
                         | {f"{edge}_transition": table([side], "slew", edge) for edge in ("rise", "fall")}})
            power.append({"pin": "X", "related": clock, "tables": {f"{edge}_power": table([side], "energy", edge) for edge in ("rise", "fall")}})
        arcs.append({"pin": "X", "related": "RESET_B", "type": "clear", "sense": "positive_unate",
                     "tables": {"cell_fall": table([0, 1], "delay", "clear"), "fall_transition": table([0, 1], "slew", "clear")}})
        power.append({"pin": "X", "related": "RESET_B", "tables": {"fall_power": table([0, 1], "energy", "clear", lambda *values: float(np.mean(values)))}})
        for pin, side in (("A0", 1), ("A1", 0), ("S", 0), ("RESET_B", 0)):
            power.append({"pin": pin, "tables": {f"{edge}_power": per_slew(side, "quiet", f"{pin}_{edge}") for edge in ("rise", "fall")}})
        charges = {**light[1]["charge"], **light[0]["charge"]}
        return {"arcs": arcs, "power": power,
                "capacitance": {pin: {edge: charges[f"{pin}_{edge}"] / self.vdd for edge in ("rise", "fall")} for pin in self.inputs},
                "leakage": self.leakage()}

    def _side(self, side: int, slew: float, load: float, attempt: int, quiet_edges: bool) -> dict:
        """One transient on one enabled side: its clock through X and the clear of X. With quiet_edges, the clock
        runs with the other clock low and then high, and S, RESET_B and the other clock make edges that move no
        output, for their own energy. Without, the clock rises with the other clock low and falls with it high, and
        the clear comes with it high: the slower side states at every point where both were measured.

        Every clear comes with a handover pending, S having left the side before the clock's last rise. The held
        select is then closed, and RESET_B has to open it before ready's set nfets let go of readyb, which makes this
        clear slower than one with the select open."""
        clock, other = ("A0", "A1") if side == 0 else ("A1", "A0")
        window, ramp = self.settle(load, attempt), slew * RAMP_PER_SLEW
        if quiet_edges:
            events = [(clock, 1), (clock, 0), (other, None), (clock, 1), (clock, 0), (other, None)]
            # side 0 leaves its select moved by the first of its two edges of S, for their energy
            events += [("S", None), ("S", None)] * (side == 0) + [(other, None)] + [("S", None)] * (side == 1)
            events += [(clock, 1), ("RESET_B", 0)] + [("RESET_B", None), ("RESET_B", None)] * (side == 0)
            rises, falls, clear = (0, 3), (1, 4), 10 if side == 0 else 9
        else:
            events = [(clock, 1), (other, None), (clock, 0), ("S", None), (clock, 1), ("RESET_B", 0)]
            rises, falls, clear = (0,), (2,), 5
        timeline = Timeline(self.vdd, {"A0": 0, "A1": 0, "S": side, "RESET_B": 1})

        # an edge that moves X gets the whole window, a quiet one half of it
        at_time = LEAD + ramp / 2
        for pin, level in events:
            timeline.edge(pin, at_time, slew)
            at_time += ramp + (window if level is not None else window / 2)
        stop = at_time - ramp / 2
        waves = self.bench.transient(timeline.sources(), {"X": load}, self.state(side, side), stop, step=table_step(slew, load))
        starts = [self.ramp_start(timeline, at) for at in range(len(events))] + [stop]
        edges = {at: self.edge(waves, timeline, at, "X", level, starts[at + 1]) for at, (_, level) in enumerate(events) if level is not None}
        quiet, charges = {}, {}
        for at, (pin, level) in enumerate(events):
            key = f"{pin}_{'rise' if timeline.edges[at][3] else 'fall'}"
            if level is None:
                low, high = waves.span("v(X)", starts[at], starts[at + 1])
                if high - low > 0.1 * self.vdd:
                    raise CharacteriseError(f"X moved by {high - low:.3g} V after the quiet edge {at} of {pin}")
                quiet[key] = self.energy(waves, starts[at], starts[at + 1])
            if key not in charges:
                sign = 1 if timeline.edges[at][3] else -1
                charges[key] = sign * input_charge(waves, pin, starts[at], starts[at + 1])
        wire = load * self.vdd ** 2
        return {"delay": {"rise": slowest(*(edges[at].delay for at in rises)), "fall": slowest(*(edges[at].delay for at in falls)),
                          "clear": edges[clear].delay},
                "slew": {"rise": slowest(*(edges[at].slew for at in rises)), "fall": slowest(*(edges[at].slew for at in falls)),
                         "clear": edges[clear].slew},
                "energy": {"rise": self.energy(waves, starts[0], starts[1]) - wire, "fall": self.energy(waves, starts[falls[0]], starts[falls[0] + 1]),
                           "clear": self.energy(waves, starts[clear], starts[clear + 1])},
                "quiet": quiet, "charge": charges}
    # setup and hold of S, recovery and removal of RESET_B, against the falling clock edges

    def capture(self, clock: str, data: str, clock_slew: float, data_slew: float, offset: float, before: dict,
                start: dict, node: str, level: int, nominal: float | None, window: float) -> float:
        """data moves offset before the falling edge of clock (after it, if offset < 0), from the start levels and
        stored state before. With nominal: the share of the push-out left on node's move to level. Without: the
        margin by which node stays at the other level. Positive while the cell works."""
        ramps = clock_slew * RAMP_PER_SLEW, data_slew * RAMP_PER_SLEW
        first = LEAD + max(ramps) / 2
        data_at, clock_at = (first, first + offset) if offset >= 0 else (first - offset, first)
        timeline = Timeline(self.vdd, start)
        timeline.edge(data, data_at, data_slew)
        timeline.edge(clock, clock_at, clock_slew)
        stop = max(data_at, clock_at) + max(ramps) + window
        probe = f"xdut.{node}"
        waves = self.bench.transient(timeline.sources(), {"X": CONSTRAINT_LOAD}, before, stop, [f"v({probe})"], step=SEARCH_STEP)
        if nominal is None:
            low, high = waves.span(f"v({probe})", clock_at - ramps[0] / 2, stop)
            return glitch_margin(high if level else self.vdd - low, self.vdd)
        time, _ = output_edge(waves, probe, self.vdd, level, clock_at - ramps[0] / 2)
        ends_right = settled(waves, probe, self.vdd, level, stop, 0.1)
        return push_out_margin(nominal, time - clock_at if ends_right else np.inf, PUSH_OUT)

    def nominal(self, clock: str, slew: float, before: dict, start: dict, node: str, level: int) -> float:
        ramp = slew * RAMP_PER_SLEW
        timeline = Timeline(self.vdd, start)
        timeline.edge(clock, LEAD + ramp / 2, slew)
        stop = LEAD + ramp + 1.5 * self.settle(CONSTRAINT_LOAD, 0)
        probe = f"xdut.{node}"
        waves = self.bench.transient(timeline.sources(), {"X": CONSTRAINT_LOAD}, before, stop, [f"v({probe})"], step=SEARCH_STEP)
        time, _ = output_edge(waves, probe, self.vdd, level, LEAD)
        if not np.isfinite(time):
            raise CharacteriseError(f"{node} never moved to {level} after the falling edge of {clock}")
        return time - timeline.edges[0][1]

    def cases(self):
        """(name, Liberty pin and type, constrained edge, clock, data pin, start levels, stored state, state of the
        nominal run, node, level it moves to)."""
        return [
            ("S", "setup_falling", "rise_constraint", "A0", {"A0": 1, "A1": 0, "S": 0, "RESET_B": 1},
             self.state(0, 0, {"A0": 1}), self.state(0, 1, {"A0": 1}), "q01", 1),
            ("S", "setup_falling", "fall_constraint", "A1", {"A0": 0, "A1": 1, "S": 1, "RESET_B": 1},
             self.state(1, 1, {"A1": 1}), self.state(1, 0, {"A1": 1}), "q11", 1),
            ("RESET_B", "recovery_falling", "rise_constraint", "A0", {"A0": 1, "A1": 0, "S": 0, "RESET_B": 0},
             self.state(None, 0, {"A0": 1, "RESET_B": 0}), self.state(None, 0, {"A0": 1}), "q01", 0),
            ("RESET_B", "recovery_falling", "rise_constraint", "A1", {"A0": 0, "A1": 1, "S": 1, "RESET_B": 0},
             self.state(None, 1, {"A1": 1, "RESET_B": 0}), self.state(None, 1, {"A1": 1}), "q11", 0),
        ]

    def constraints(self, names: tuple[str, ...]) -> dict:
        found = []
        for data, kind, key, clock, start, before, settled_state, node, level in self.cases():
            if data not in names:
                continue
            later = kind.replace("setup", "hold").replace("recovery", "removal")
            steady = start | {data: 1 - start[data]}
            nominals = {slew: self.nominal(clock, slew, settled_state, steady, node, level) for slew in CONSTRAINT_SLEWS}
            self.progress(f"{clock} fall to {node}: nominal " + ", ".join(f"{value * 1e12:.1f}" for value in nominals.values()) + " ps")
            ahead = self.table(f"{kind.split('_')[0]} of {data} to {clock}", lambda related, constrained, warm: self.search(
                lambda offset: self.capture(clock, data, related, constrained, offset, before, start, node, level, nominals[related],
                                            WINDOW * nominals[related]),
                *self.bracket(related, constrained, nominals[related]), warm, f"{kind} of {data} to {clock}", tolerance=NEAR * PUSH_OUT * nominals[related],
                ramps=(related + constrained) * RAMP_PER_SLEW))
            behind = self.table(f"{'hold' if data == 'S' else 'removal'} of {data} to {clock}", lambda related, constrained, warm: self.search(
                lambda offset: self.capture(clock, data, related, constrained, -offset, before, start, node, level, None,
                                            WINDOW * nominals[related]),
                *self.bracket(related, constrained, nominals[related], False), warm, f"{later} of {data} to {clock}", tolerance=NEAR * 0.1 * self.vdd,
                ramps=(related + constrained) * RAMP_PER_SLEW))
            found += [{"pin": data, "related": clock, "type": kind, "tables": {key: ahead}},
                      {"pin": data, "related": clock, "type": later, "tables": {key: behind}}]
        return {"constraints": found}

    def select(self) -> dict:
        return self.constraints(("S",))

    def reset(self) -> dict:
        return self.constraints(("RESET_B",))

    # pulse widths

    def pulse(self, pin: str, high: int, slew: float, width: float, nominal: float | None, start: None = None) -> float:
        """A high or low pulse of a clock whose falling edge enables its side (en0b or en1b falls), or a low
        RESET_B pulse that clears X. Positive while the cell works."""
        ramp = slew * RAMP_PER_SLEW
        width = max(width, ramp + 1e-13)
        if pin == "RESET_B":
            start, before, probe, level = {"A0": 1, "A1": 0, "S": 0, "RESET_B": 1}, self.state(0, 0, {"A0": 1}), "X", 0
        else:
            # the enable itself, which is the second stage: X needs it, and it settles later than the first stage
            side = int(pin == "A1")
            start = {"A0": 0, "A1": 0, "S": side, "RESET_B": 1} | {pin: 1 - high}
            before, probe, level = self.state(None, side, start, pending=True), f"xdut.en{side}b", 0
        timeline = Timeline(self.vdd, start)
        first = LEAD + ramp / 2
        timeline.edge(pin, first, slew)
        timeline.edge(pin, first + width, slew)
        measured_at = first + width if (pin != "RESET_B" and high) else first
        stop = first + width + ramp + (WINDOW * nominal if nominal else 1.5 * self.settle(CONSTRAINT_LOAD, 0))
        waves = self.bench.transient(timeline.sources(), {"X": CONSTRAINT_LOAD}, before, stop, [f"v({probe})"] if probe != "X" else [],
                                     step=SEARCH_STEP)
        time, _ = output_edge(waves, probe, self.vdd, level, measured_at - ramp / 2)
        if nominal is None:
            return time - measured_at
        ends_right = settled(waves, probe, self.vdd, level, stop, 0.1)
        return push_out_margin(nominal, time - measured_at if ends_right else np.inf, PUSH_OUT)

    def pulses(self) -> dict:
        return {"pulses": self.pulse_tables([("A0", 1), ("A0", 0), ("A1", 1), ("A1", 0), ("RESET_B", 0)])}


RECIPES = {"mesa_clk__delay_1": Delay, "mesa_clk__div2_1": Divider, "mesa_clk__mux2_1": Mux}
