"""Input timelines and measurements on a transient"""

import numpy as np

from .bench import LOWER, MIDDLE, RAMP_PER_SLEW, SUPPLIES, UPPER, CharacteriseError, Waves


class Timeline:
    """Input waveforms built edge by edge, each edge a straight ramp centred on its 50 % time."""

    def __init__(self, vdd: float, levels: dict[str, int]):
        self.vdd, self.levels = vdd, dict(levels)
        self.points = {pin: [(0.0, level * vdd)] for pin, level in levels.items()}
        self.edges = []

    def edge(self, pin: str, at: float, slew: float) -> float:
        """Turn pin over with its 50 % point at time at; return the time the ramp starts."""
        ramp = slew * RAMP_PER_SLEW
        start = at - ramp / 2
        if start <= self.points[pin][-1][0]:
            raise CharacteriseError(f"edge of {pin} at {at:.4g} s overlaps its previous one")
        old = self.levels[pin]
        self.levels[pin] = 1 - old
        self.points[pin] += [(start, old * self.vdd), (start + ramp, (1 - old) * self.vdd)]
        self.edges.append((pin, at, slew, 1 - old))
        return start

    def sources(self) -> dict[str, list[tuple[float, float]]]:
        return {pin: list(points) for pin, points in self.points.items()}


def output_edge(waves: Waves, pin: str, vdd: float, edge: int, after: float) -> tuple[float, float]:
    """(50 % time, 20 % to 80 % slew) of the first output edge after a time; infinite where it never comes."""
    first, last = (LOWER, UPPER) if edge else (UPPER, LOWER)
    pin = pin if pin.startswith("v(") else f"v({pin})"
    middle = waves.first(pin, MIDDLE * vdd, edge, after)
    if not np.isfinite(middle):
        return np.inf, np.inf
    start = waves.crossings(pin, first * vdd, edge, after)
    start = start[start <= middle]
    end = waves.first(pin, last * vdd, edge, middle)
    if not len(start) or not np.isfinite(end):
        return middle, np.inf
    return middle, end - start[-1]


def settled(waves: Waves, pin: str, vdd: float, level: int, when: float, share: float = 0.02) -> bool:
    """Whether the pin stands within a share of the swing from its rail at a time."""
    return abs(waves.at(f"v({pin})", when) - level * vdd) <= share * vdd


def supply_energy(waves: Waves, vdd: float, start: float, stop: float, ports: list[str]) -> float:
    """Energy that the supplies deliver over a window, in joules."""
    return sum(vdd * waves.charge(f"v{port.lower()}", start, stop) for port, high in SUPPLIES.items() if high and port in ports)


def input_charge(waves: Waves, pin: str, start: float, stop: float) -> float:
    return waves.charge(f"v{pin.lower()}", start, stop)


def push_out_margin(nominal: float, delay: float, share: float) -> float:
    """Positive while a delay lies within share above its nominal value; a missing edge (inf) counts as far past."""
    if delay != delay or nominal != nominal or nominal <= 0:
        raise CharacteriseError(f"a delay of {delay} s against a nominal {nominal} s can't be judged")
    return (1 + share) * nominal - min(delay, 3 * nominal)


def glitch_margin(peak: float, swing: float, share: float = 0.1) -> float:
    """Positive while a node that must stand still moves less than a share of the swing."""
    return share * swing - peak


def slowest(*values: float) -> float:
    """The largest of the delays or slews that side states give, which a table must hold."""
    if not values:
        raise CharacteriseError("no side state was measured")
    return max(values)


def full_swing_margin(extremes: list[float], vdd: float, share: float = 0.1) -> float:
    """Least margin over cycles by which the output came within a share of the swing of the rail it had to reach:
    extremes alternate, the highest level of a cycle that must end high, then the lowest of one that must end low."""
    if not extremes:
        raise CharacteriseError("no cycle was measured")
    margins = [(level if at % 2 == 0 else vdd - level) / vdd - (1 - share) for at, level in enumerate(extremes)]
    return min(margins)
