"""Bracketed secant search"""

import math
from dataclasses import dataclass, field
from typing import Callable

MOST_STEPS = 8
SLACK = 0  # steps allowed beyond bisection's count
ROUNDING = 1e-9  # share of the resolution lost to rounding


class SearchError(RuntimeError):
    """The search found no crossing inside its bracket, or ran out of steps."""


@dataclass
class Result:
    value: float
    bracket: tuple[float, float]
    steps: int
    trace: list[tuple[float, float]] = field(default_factory=list)


def secant(function: Callable[[float], float], low: float, high: float, resolution: float,
           most: int = MOST_STEPS, ends: tuple[float, float] | None = None, tolerance: float = 0.0) -> Result:
    """The x in [low, high] where function(x) crosses zero, to within resolution.

    The function is evaluated at both ends first unless their values are given in ends. The two ends make the
    bracket; the cap counts the steps taken inside it, so a search costs at most most + 2 evaluations.
    The search also ends once the end on the side where function(x) >= 0 lies within tolerance of zero.
    The answer is that end of the final bracket, so a caller that makes function(x) >= 0 mean 'the cell
    works' gets a value at which it was seen to work.
    """
    if not low < high:
        raise SearchError(f"the bracket [{low:g}, {high:g}] is empty")
    if resolution <= 0:
        raise SearchError("the resolution must be positive")
    trace, steps = [], 0

    def at(x: float, inside: bool = True) -> float:
        nonlocal steps
        if inside:
            if steps >= most:
                points = ", ".join(f"{x:.4g}: {y:.3g}" for x, y in trace)
                raise SearchError(f"no answer within {most} steps; last bracket [{low:g}, {high:g}]; tried {points}")
            steps += 1
        y = function(x)
        if y != y:
            raise SearchError(f"the function gave no number at {x:g}")
        trace.append((x, y))
        return y

    f_low, f_high = ends if ends else (at(low, False), at(high, False))
    if (f_low >= 0) == (f_high >= 0):
        raise SearchError(f"no crossing in [{low:g}, {high:g}]: the function is {f_low:g} and {f_high:g} at its ends")
    # ITP steps: the secant point, pulled towards the middle and kept within reach of it, so that no search takes
    # more steps than bisection would
    width = high - low
    reach = math.ceil(math.log2(max(width / resolution, 1.0)) - ROUNDING) + SLACK
    pull = 0.2 / width
    while high - low > resolution * (1 + ROUNDING) and (f_low if f_low >= 0 else f_high) > tolerance:
        middle = (low + high) / 2
        secant_point = (f_high * low - f_low * high) / (f_high - f_low)
        side = 1.0 if middle > secant_point else -1.0
        shift = pull * (high - low) ** 2
        truncated = secant_point + side * shift if shift <= abs(middle - secant_point) else middle
        radius = resolution / 2 * 2 ** (reach - steps) - (high - low) / 2
        x = truncated if abs(truncated - middle) <= radius else middle - side * radius
        y = at(x)
        if y == 0:
            return Result(x, (x, x), steps, trace)
        if (y >= 0) == (f_low >= 0):
            low, f_low = x, y
        else:
            high, f_high = x, y
    good = low if f_low >= 0 else high
    return Result(good, (low, high), steps, trace)
