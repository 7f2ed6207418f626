"""Time of the grid and LEF families on sky130_fd_sc_hd, on one core"""

import argparse
import os
import statistics
import subprocess
import sys
import time
from pathlib import Path

from mesa_audit.checks import FAMILIES
from mesa_audit.library import Library, Profile

BUDGET_S = 10.0


def commit() -> str:
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Time the audit's grid and LEF families on one core.")
    parser.add_argument("--library", default="audit/sky130_fd_sc_hd.toml", type=Path)
    parser.add_argument("--runs", type=int, default=5)
    args = parser.parse_args(argv)

    # pin to the first core this process may use
    core = min(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {core})
    print(f"audit_speed: {args.library} on core {core}, {args.runs} runs, commit {commit()}", flush=True)

    # time each run from reading to the last finding
    totals = []
    for run in range(1, args.runs + 1):
        start = time.perf_counter()
        library = Library(Profile.load(args.library))
        read = time.perf_counter() - start
        parts, count = [], 0
        for family in ("grid", "lef"):
            begun = time.perf_counter()
            count += len(FAMILIES[family](library))
            parts.append(f"{family} {time.perf_counter() - begun:.2f} s")
        totals.append(time.perf_counter() - start)
        print(f"  run {run}: read {read:.2f} s, {', '.join(parts)}, total {totals[-1]:.2f} s, "
              f"{count} findings in {len(library.cells)} cells", flush=True)

    median = statistics.median(totals)
    print(f"audit_speed: median {median:.2f} s, slowest {max(totals):.2f} s, budget {BUDGET_S:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
