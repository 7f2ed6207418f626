"""Duty cycle from Q's crossings"""

import argparse
import math
import sys
from pathlib import Path

# The duty bench measures Q from its third rising crossing to its fourth, with the third falling
# crossing between them. Keep this in step with the rise= and fall= counts of benches/duty.sp.
PERIOD = 3
COLUMNS = 2


class WaveformError(ValueError):
    """The waveform can't be read, or can't give the figure asked of it (a duty cycle here, pulses for the glitch bench)."""


def read_waveform(path: Path) -> tuple[list[float], list[float]]:
    """Time and voltage columns of a file written by ngspice wrdata for one vector."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")

    # parse every line, blank ones aside
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != COLUMNS:
            raise WaveformError(f"{path}:{number}: {len(fields)} columns where time and one voltage were expected: {line.strip()!r}")
        try:
            time, value = (float(field) for field in fields)
        except ValueError:
            raise WaveformError(f"{path}:{number}: unreadable number in {line.strip()!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise WaveformError(f"{path}:{number}: value that is not finite in {line.strip()!r}")
        if times and time <= times[-1]:
            raise WaveformError(f"{path}:{number}: time {time:g} does not follow {times[-1]:g}")
        times.append(time)
        values.append(value)

    if len(times) < 2:
        raise WaveformError(f"{path}: {len(times)} samples, too few for a waveform")
    return times, values


def crossings(times: list[float], values: list[float], level: float) -> tuple[list[float], list[float]]:
    """Rising and falling crossings of level, interpolated linearly between samples."""
    rising, falling = [], []
    for index in range(len(times) - 1):
        # A sample that sits exactly on the level counts as high, so a touch gives a rise and a
        # fall at the same time rather than a lone crossing.
        before, after = values[index] >= level, values[index + 1] >= level
        if before == after:
            continue
        start, end = times[index], times[index + 1]
        crossing = start + (level - values[index]) * (end - start) / (values[index + 1] - values[index])
        (rising if after else falling).append(crossing)
    return rising, falling


def duty_pct(path: Path, vdd: float, period: int = PERIOD) -> float:
    """High time over the whole period of Q's given output period, in %."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise WaveformError(f"supply of {vdd} V can't set a crossing level")
    if period < 1:
        raise WaveformError(f"output period {period} does not exist; the first is 1")

    # count crossings of VDD/2
    times, values = read_waveform(path)
    level = vdd / 2
    rising, falling = crossings(times, values, level)
    if len(rising) < period + 1 or len(falling) < period:
        raise WaveformError(f"{path}: {len(rising)} rising and {len(falling)} falling crossings of {level:g} V, "
                            f"output period {period} needs {period + 1} and {period}")

    # check the period is high then low
    start, fall, end = rising[period - 1], falling[period - 1], rising[period]
    if not start < fall < end:
        raise WaveformError(f"{path}: falling crossing {period} at {fall:g} s is not between rising crossings "
                            f"{period} and {period + 1} ({start:g} s, {end:g} s), so Q did not start low")
    return (fall - start) / (end - start) * 100


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Duty cycle of Q from an ngspice wrdata file of time and v(q).")
    parser.add_argument("waveform", type=Path, help="file written by wrdata")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V; Q is timed at half of it")
    parser.add_argument("--period", type=int, default=PERIOD, help="output period to measure, counted from the first rising crossing")
    args = parser.parse_args(argv)

    try:
        duty = duty_pct(args.waveform, args.vdd, args.period)
    except WaveformError as error:
        print(f"duty_crossings: {error}", file=sys.stderr)
        return 1
    print(f"{args.waveform}: duty {duty:.4f} % over output period {args.period}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
