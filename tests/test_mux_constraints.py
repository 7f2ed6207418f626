"""Select and reset constraints of the mux"""

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from mesa_clk.studies.spice import corner, model_cards, run

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "build" / "lib" / "tt" / "mesa_clk__tt_025C_1v80.lib"
NETLIST = ROOT / "build" / "extracted" / "mesa_clk__mux2_1.spice"
CELL = "mesa_clk__mux2_1"
CLOCK = "A0"

SLEW = 0.01  # ns, 20 % to 80 %, first entry of both table indices
RAMP = SLEW / 0.6  # ns, rail to rail
LOAD = 8.8  # fF
SETTLED = 10.0  # ns, data edge ahead of the clock for the nominal delay
AFTER = 4.0  # ns, run time after the measured clock edge
# A 2 ps step moved the nominal delay of q01 by 0.03 ps against 1 ps, and 5 ps by 0.3 ps.
STEP = 2.0  # ps, largest time step

# Delay ratio at the reported setup or recovery, and the least ratio once the data edge is moved closer
RATIO_LIMITS = (1.02, 1.06)
PUSH_OUT = 1.05
CLOSER = 0.3  # share of the reported value by which the data edge is moved towards the clock
MARGIN = 0.02  # ns, added to that move for hold and removal
TENTH = 0.1

# The select runs release RESET_B while A0 is high, and two falling edges of A0 with S low then enable
# side 0. A0 stays high for more than SETTLED before the measured fall.
RELEASE = 1.0  # ns
LEAD_FALLS = (3.0, 7.0)  # ns
LEAD_RISES = (5.0, 9.0)  # ns
SELECT_EDGE = 21.0  # ns, measured fall of A0

# The reset runs need no lead-in, because RESET_B low with A0 high sets every storage node at the operating
# point, the open master of stage 01 included (m1_01 follows d0b there, so it is high).
RESET_EDGE = 12.0  # ns, measured fall of A0 in the reset runs

# Levels of the synchronisers and the held select before the measured edges
SELECT_START = {"q01": 0, "en0b": 0, "q11": 1, "en1b": 1, "hs": 0}
RESET_START = {"q01": 1, "en0b": 1, "q11": 1, "en1b": 1, "hs": 0}


class ConstraintError(RuntimeError):
    """The Liberty file lacks the cell, pin or table asked for."""


# Read the Liberty file

def groups(text: str, kind: str) -> list[tuple[str, str]]:
    """(name, body) of every group 'kind (name) { ... }' in text, outside the bodies of the others."""
    found, index = [], 0
    header = re.compile(rf"(?<!\w){kind}\s*\(\s*\"?([^)\"]*)\"?\s*\)\s*\{{")
    while match := header.search(text, index):
        level = 1
        for end in range(match.end(), len(text)):
            level += {"{": 1, "}": -1}.get(text[end], 0)
            if level == 0:
                break
        else:
            raise ConstraintError(f"{kind} ({match[1]}) is not closed")
        found.append((match[1].strip(), text[match.end():end]))
        index = end + 1
    return found


def one_group(text: str, kind: str, name: str, where: str) -> str:
    bodies = [body for found, body in groups(text, kind) if found == name]
    if not bodies:
        raise ConstraintError(f"{where} has no {kind} ({name})")
    return bodies[0]


def attribute(body: str, name: str) -> str | None:
    found = re.search(rf"^\s*{name}\s*:\s*\"?([^\";]*)\"?\s*;", body, re.M)
    return found[1].strip() if found else None


def constraint(path: Path, pin: str, kind: str, related: str = CLOCK, table: str = "rise_constraint") -> float:
    """The first entry of a constraint table, in ns."""
    if not path.is_file():
        raise ConstraintError(f"{path} is missing: run the characteriser (make lib) first")
    text = re.sub(r"/\*.*?\*/", "", path.read_text(), flags=re.S).replace("\\\n", " ")
    where = f"{path}, cell {CELL}"
    body = one_group(one_group(text, "cell", CELL, str(path)), "pin", pin, where)
    timings = [timing for _, timing in groups(body, "timing")
               if attribute(timing, "related_pin") == related and attribute(timing, "timing_type") == kind]
    if not timings:
        raise ConstraintError(f"{where}: pin {pin} has no {kind} timing against {related}")
    tables = groups(timings[0], table)
    if not tables:
        raise ConstraintError(f"{where}: the {kind} timing of {pin} against {related} has no {table}")
    values = re.search(r"\bvalues\s*\(\s*\"\s*([-+0-9.eE]+)", tables[0][1])
    if not values:
        raise ConstraintError(f"{where}: the {kind} {table} of {pin} against {related} has no values")
    return float(values[1])


def reported(pin: str, kind: str) -> float:
    value = constraint(LIBERTY, pin, kind)
    print(f"{LIBERTY.name}: {kind} of {pin} against {CLOCK}, {SLEW} ns by {SLEW} ns, is {value * 1e3:.1f} ps")
    return value


# Build the decks

def pwl(start: int, edges: list[tuple[float, int]], vdd: float) -> str:
    """PWL points for a level that moves at each (ns, level) edge, each ramp centred on its time."""
    points, level = [(0.0, start * vdd)], start
    for time, after in sorted(edges):
        points += [(time - RAMP / 2, level * vdd), (time + RAMP / 2, after * vdd)]
        level = after
    return "pwl(" + " ".join(f"{time:.6f}n {value:g}" for time, value in points) + ")"


def deck(title: str, sources: dict[str, str], stop: float) -> str:
    where = corner("tt")
    vdd = where.vdd
    return "\n".join([
        f"* {title}",
        *model_cards(where),
        f".temp {where.temp:g}",
        f".include {NETLIST}",
        f"vpwr vpwr 0 {vdd}",
        f"vpb vpb 0 {vdd}",
        "vgnd vgnd 0 0",
        "vnb vnb 0 0",
        *(f"v{name} {name} 0 {source}" for name, source in sources.items()),
        f"xdut a0 a1 reset_b s vgnd vnb vpb vpwr x {CELL}",
        f"cload x 0 {LOAD}f",
        f".tran {STEP:g}p {stop:.6f}n 0 {STEP:g}p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata waves.txt v(a0) v(s) v(reset_b) v(xdut.q01) v(xdut.en0b) v(xdut.q11) v(xdut.en1b) v(xdut.hs)",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def select_deck(offset: float) -> str:
    """S rises offset ns before the measured fall of A0 (after it, if negative)."""
    vdd = corner("tt").vdd
    clock = [(time, 0) for time in LEAD_FALLS] + [(time, 1) for time in LEAD_RISES] + [(SELECT_EDGE, 0)]
    sources = {"a0": pwl(1, clock, vdd), "a1": "0", "s": pwl(0, [(SELECT_EDGE - offset, 1)], vdd),
               "reset_b": pwl(0, [(RELEASE, 1)], vdd)}
    return deck(f"{CELL}: S rises {offset * 1e3:.1f} ps before A0 falls, tt", sources, SELECT_EDGE + AFTER)


def reset_deck(offset: float) -> str:
    """RESET_B rises offset ns before the fall of A0 (after it, if negative)."""
    vdd = corner("tt").vdd
    sources = {"a0": pwl(1, [(RESET_EDGE, 0)], vdd), "a1": "0", "s": "0",
               "reset_b": pwl(0, [(RESET_EDGE - offset, 1)], vdd)}
    return deck(f"{CELL}: RESET_B rises {offset * 1e3:.1f} ps before A0 falls, tt", sources, RESET_EDGE + AFTER)


# Judge the waveforms

@dataclass
class Waves:
    time: np.ndarray  # ns
    signals: dict[str, np.ndarray]

    def at(self, name: str, time: float) -> float:
        return float(np.interp(time, self.time, self.signals[name]))

    def span(self, name: str, start: float) -> tuple[float, float]:
        inside = self.signals[name][self.time >= start]
        return float(inside.min()), float(inside.max())

    def crossings(self, name: str, level: float, rising: bool, start: float = 0.0) -> list[float]:
        values = self.signals[name] - level
        if not rising:
            values = -values
        found = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
        times = [self.time[i] - values[i] * (self.time[i + 1] - self.time[i]) / (values[i + 1] - values[i]) for i in found]
        return [float(time) for time in times if time >= start]


def simulate(decks: dict[str, str], folder: Path) -> dict[str, Waves]:
    """Run the decks two at a time; return their waveforms by name."""
    names = ["a0", "s", "reset_b", "q01", "en0b", "q11", "en1b", "hs"]

    def one(name: str) -> Waves:
        run(decks[name], folder / name)
        table = np.loadtxt(folder / name / "waves.txt", skiprows=1)
        print(f"ngspice: {name} done", flush=True)
        return Waves(table[:, 0] * 1e9, {key: table[:, 1 + index] for index, key in enumerate(names)})

    print(f"ngspice: {', '.join(decks)}", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(decks, pool.map(one, decks)))


def check_start(waves: Waves, time: float, expected: dict[str, int], vdd: float, name: str):
    levels = {node: waves.at(node, time) for node in expected}
    print(f"{name}: at {time:.3f} ns " + ", ".join(f"{node} {value:.3f} V" for node, value in levels.items()))
    for node, level in expected.items():
        assert abs(levels[node] - level * vdd) < TENTH * vdd, \
            f"{name}: {node} is {levels[node]:.3f} V before the measured edges, not {level * vdd:g} V"


def delay(waves: Waves, rising: bool, vdd: float) -> float | None:
    """q01's delay from the last fall of A0, in ns, or None if q01 does not finish its move."""
    falls = waves.crossings("a0", vdd / 2, rising=False)
    assert falls, "A0 never falls"
    moves = waves.crossings("q01", vdd / 2, rising, falls[-1])
    end = waves.signals["q01"][-1]
    finished = end > (1 - TENTH) * vdd if rising else end < TENTH * vdd
    return moves[0] - falls[-1] if moves and finished else None


def ps(value: float | None) -> str:
    return "never" if value is None else f"{value * 1e3:.1f} ps"


def ratio_text(value: float | None) -> str:
    return "none" if value is None else f"{value:.4f}"


def check_push_out(figure: str, pin: str, kind: str, build, edge: float, start: dict[str, int], rising: bool, folder: Path):
    """q01's delay with the data edge at the reported value ahead of A0's fall, and closer, against the nominal."""
    value = reported(pin, kind)
    vdd = corner("tt").vdd
    offsets = {"nominal": SETTLED, figure: value, "closer": value - CLOSER * abs(value)}
    waves = simulate({name: build(offset) for name, offset in offsets.items()}, folder)

    # Check the start state
    for name, offset in offsets.items():
        check_start(waves[name], edge - offset - 0.5, start, vdd, name)

    # Compare q01's delays
    delays = {name: delay(waves[name], rising, vdd) for name in offsets}
    assert delays["nominal"] is not None, f"q01 never moved with {pin} settled {SETTLED:g} ns ahead of A0's fall"
    ratios = {name: None if moved is None else moved / delays["nominal"] for name, moved in delays.items()}
    for name, offset in offsets.items():
        print(f"{name}: {pin} {offset * 1e3:.1f} ps ahead of A0's fall, q01 {'rises' if rising else 'falls'} "
              f"{ps(delays[name])} after it, ratio {ratio_text(ratios[name])}")
    assert ratios[figure] is not None and RATIO_LIMITS[0] <= ratios[figure] <= RATIO_LIMITS[1], \
        f"{pin} at the reported {figure} gives a delay ratio of {ratio_text(ratios[figure])}, outside {RATIO_LIMITS}"
    assert ratios["closer"] is None or ratios["closer"] > PUSH_OUT, \
        f"{pin} {offsets['closer'] * 1e3:.1f} ps ahead gives a delay ratio of {ratio_text(ratios['closer'])}, not above {PUSH_OUT}"


def check_glitch(figure: str, pin: str, kind: str, build, edge: float, start: dict[str, int], level: int, folder: Path):
    """q01's excursion from level with the data edge at the reported value after A0's fall, and earlier."""
    value = reported(pin, kind)
    vdd = corner("tt").vdd
    offsets = {figure: value, "earlier": value - (CLOSER * abs(value) + MARGIN)}
    waves = simulate({name: build(-offset) for name, offset in offsets.items()}, folder)

    # Check the start state
    for name, offset in offsets.items():
        check_start(waves[name], edge + offset - 0.5, start, vdd, name)

    # Measure how far q01 strays
    limit = TENTH * vdd
    strays = {}
    for name, offset in offsets.items():
        low, high = waves[name].span("q01", edge - 1.0)
        strays[name] = high if level == 0 else vdd - low
        print(f"{name}: {pin} {offset * 1e3:.1f} ps after A0's fall, q01 between {low:.4f} and {high:.4f} V, "
              f"{strays[name]:.4f} V from its level (limit {limit:.2f} V)")
    assert strays[figure] < limit, f"q01 moved by {strays[figure]:.3f} V with {pin} at the reported {figure}"
    assert strays["earlier"] > limit, \
        f"q01 moved by only {strays['earlier']:.3f} V with {pin} {offsets['earlier'] * 1e3:.1f} ps after A0's fall"


# Setup and hold of S

def test_setup_of_select(tmp_path):
    check_push_out("setup", "S", "setup_falling", select_deck, SELECT_EDGE, SELECT_START, True, tmp_path)


def test_hold_of_select(tmp_path):
    check_glitch("hold", "S", "hold_falling", select_deck, SELECT_EDGE, SELECT_START, 0, tmp_path)


# Recovery and removal of RESET_B

def test_recovery_of_reset(tmp_path):
    check_push_out("recovery", "RESET_B", "recovery_falling", reset_deck, RESET_EDGE, RESET_START, False, tmp_path)


def test_removal_of_reset(tmp_path):
    check_glitch("removal", "RESET_B", "removal_falling", reset_deck, RESET_EDGE, RESET_START, 1, tmp_path)


# Read broken Liberty files

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(ConstraintError, match="absent.lib is missing"):
        constraint(tmp_path / "absent.lib", "S", "setup_falling")
    print("missing Liberty file rejected")


def test_liberty_without_hold_table_fails(tmp_path):
    assert LIBERTY.is_file(), f"{LIBERTY} is missing: run the characteriser (make lib) first"
    text = LIBERTY.read_text()
    cell = text.index(f"cell ({CELL})")
    pin = text.index("pin (S)", cell)
    kind = text.index("timing_type : hold_falling;", pin)
    start = text.rindex("timing ()", pin, kind)
    assert f"related_pin : {CLOCK};" in text[start:kind], "the first hold_falling group of S is not against A0"

    # Cut the group at its closing brace
    depth, end = 0, text.index("{", start)
    for end in range(end, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    path = tmp_path / LIBERTY.name
    path.write_text(text[:start] + text[end + 1:])
    assert constraint(path, "S", "setup_falling") == constraint(LIBERTY, "S", "setup_falling")
    with pytest.raises(ConstraintError, match=f"pin S has no hold_falling timing against {CLOCK}"):
        constraint(path, "S", "hold_falling")
    print("Liberty file without the hold table of S rejected")
