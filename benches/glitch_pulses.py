"""Shortest output pulse of the glitch bench"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import glitch_program
from duty_crossings import WaveformError, crossings, read_waveform

FIGURE = f"{glitch_program.CELL}_shortest_pulse_ratio"


@dataclass(frozen=True)
class Pulse:
    start: float
    end: float
    level: str

    @property
    def width(self) -> float:
        return self.end - self.start


def pulses(path: Path, vdd: float) -> list[Pulse]:
    """Every complete high and low pulse of a waveform, timed at half the supply."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise WaveformError(f"supply of {vdd} V can't set a crossing level")
    level = vdd / 2
    times, values = read_waveform(path)
    rising, falling = crossings(times, values, level)

    # A touch of the level gives a rise and a fall at one time; the stable sort keeps the rise first.
    edges = sorted([(time, "high") for time in rising] + [(time, "low") for time in falling], key=lambda edge: edge[0])
    if not edges:
        raise WaveformError(f"{path}: X never crosses {level:g} V, so it has no pulse")
    if len(edges) == 1:
        raise WaveformError(f"{path}: X crosses {level:g} V once, at {edges[0][0]:g} s, so it has no complete pulse")
    return [Pulse(start, end, kind) for (start, kind), (end, _) in zip(edges, edges[1:])]


def shortest(found: list[Pulse]) -> Pulse:
    return min(found, key=lambda pulse: pulse.width)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Shortest pulse of X in each instance of the glitch bench, over its shorter input half period.")
    parser.add_argument("folder", type=Path, help="run folder that holds the waveforms written by the deck")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V; X is timed at half of it")
    args = parser.parse_args(argv)

    # measure each instance over its own half period
    worst = None
    try:
        for instance in glitch_program.instances():
            found = pulses(args.folder / instance.waveform, args.vdd)
            pulse = shortest(found)
            ratio = pulse.width * 1e9 / instance.half_period
            switch = instance.switch_at(pulse.start * 1e9)
            after = f"after the {switch}" if switch else "before the first switch"
            print(f"{instance.name}: {len(found)} pulses, shortest {pulse.level} from {pulse.start * 1e9:.4f} ns to "
                  f"{pulse.end * 1e9:.4f} ns, {pulse.width * 1e9:.4f} ns over a half period of {instance.half_period:g} ns "
                  f"gives {ratio:.5f}, {after}")
            if worst is None or ratio < worst[0]:
                worst = (ratio, instance.name)
    except WaveformError as error:
        print(f"glitch_pulses: {error}", file=sys.stderr)
        return 1

    print(f"least ratio in {worst[1]}")
    print(f"{FIGURE} = {worst[0]:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
