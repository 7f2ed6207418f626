"""make lib: characterise every cell at both corners and write the Liberty files"""

import argparse
import concurrent.futures
import json
import os
import re
import sys
import time
from pathlib import Path

from mesa_clk.studies.spice import Session, SpiceError, corner
from mesa_clk.views.cells import ROOT, verilog_directions

from . import liberty
from .bench import Bench, CharacteriseError, read_ports
from .plan import CELLS, CORNERS, Part, parts
from .recipes import RECIPES

SOURCE = "mesa_clk.characterise (make lib)"
TAP = "mesa_clk__tap_1"

# what the Liberty states of each cell beyond what is simulated
MODELS = {
    "mesa_clk__delay_1": {"functions": {"X": "A"}},
    "mesa_clk__div2_1": {"functions": {"Q": "IQ"}, "clocks": ["CLK"],
                         "ff": {"clocked_on": "CLK", "next_state": "IQ_N", "clear": "!RESET_B"}},
    "mesa_clk__mux2_1": {"functions": {"X": "(A0 & !en0b) | (A1 & !en1b)"}, "clocks": ["A0", "A1"], "statetable": True},
    TAP: {"tap": True},
}


def lef_area(cell: str, root: Path) -> float:
    path = root / "cells" / "lef" / f"{cell}.lef"
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M) if path.is_file() else None
    if not size:
        raise CharacteriseError(f"{path} is missing or has no SIZE")
    return float(size[1]) * float(size[2])


def netlist(cell: str, root: Path) -> Path:
    return root / "build" / "extracted" / f"{cell}.spice"


def run_part(part: Part, root: str, work: str) -> dict:
    """One ngspice process: open the bench, run the part's recipe, write its results."""
    folder = Path(work) / part.corner / part.cell / part.name
    recipe = RECIPES[part.cell]

    def progress(text: str):
        print(f"[{part.key}] {text}", flush=True)

    start = time.monotonic()
    before = Session.started
    bench = Bench(part.cell, corner(part.corner), netlist(part.cell, Path(root)), folder, recipe.inputs, recipe.outputs, recipe.nodes)
    try:
        results = getattr(recipe(bench, part.corner, progress), part.name)()
    finally:
        bench.close()
    seconds = time.monotonic() - start
    record = {"part": part.key, "results": results, "transients": bench.count, "launches": Session.started - before, "seconds": seconds}
    (folder / "result.json").write_text(json.dumps(record, indent=1))
    progress(f"done: {bench.count} transients in {seconds:.1f} s")
    return record


def merge(records: list[dict]) -> dict:
    merged = {}
    for record in records:
        for key, value in record["results"].items():
            if isinstance(value, list):
                merged.setdefault(key, []).extend(value)
            elif isinstance(value, dict):
                merged.setdefault(key, {}).update(value)
    return merged


def cores() -> int:
    return len(os.sched_getaffinity(0))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m mesa_clk.characterise", description="Characterise mesa_clk and write Liberty")
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=cores(), help="ngspice processes at once (default: the cores this process may use)")
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--out", default="build/lib", help="folder of the Liberty files, one subfolder per corner")
    parser.add_argument("--work", default="build/char", help="folder of the ngspice runs")
    args = parser.parse_args(argv)
    root, work = Path(args.root), Path(args.root, args.work)

    # check every input before any process starts
    try:
        for name in args.corners:
            corner(name)
        unknown = [cell for cell in args.cells if cell not in MODELS]
        if unknown:
            raise CharacteriseError(f"no recipe for {', '.join(unknown)}")
        models = {}
        for cell in args.cells:
            ports = read_ports(netlist(cell, root), cell)
            directions = verilog_directions(cell, root)
            models[cell] = MODELS[cell] | {"area": lef_area(cell, root), "ports": ports,
                                           "inputs": [pin for pin in ports if directions.get(pin) == "input"],
                                           "outputs": [pin for pin in ports if directions.get(pin) == "output"]}
    except (CharacteriseError, SpiceError, ValueError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 2

    planned = parts(args.cells, args.corners)
    print(f"characterise: {len(planned)} ngspice processes for {len(args.cells)} cells at {', '.join(args.corners)}, "
          f"{min(args.jobs, len(planned) or 1)} at a time", flush=True)
    start, records, failed = time.monotonic(), [], []
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, min(args.jobs, len(planned) or 1))) as pool:
        futures = {pool.submit(run_part, part, str(root), str(work)): part for part in planned}
        for future in concurrent.futures.as_completed(futures):
            part = futures[future]
            try:
                records.append(future.result())
            except (CharacteriseError, SpiceError) as error:
                failed.append(part.key)
                print(f"characterise: {part.key} failed: {error}", file=sys.stderr, flush=True)
    if failed:
        print(f"characterise: {len(failed)} of {len(planned)} parts failed: {', '.join(sorted(failed))}", file=sys.stderr)
        return 1

    # launches and times, for the launch-count test and doc/ci.rst
    work.mkdir(parents=True, exist_ok=True)
    summary = {record["part"]: {key: record[key] for key in ("launches", "transients", "seconds")} for record in records}
    (work / "launches.json").write_text(json.dumps({"planned": sorted(part.key for part in planned), "parts": summary,
                                                    "seconds": time.monotonic() - start}, indent=1))

    # one Liberty file per corner
    for name in args.corners:
        where = corner(name)
        cells = {cell: models[cell] | {"results": merge([record for record in records if record["part"].startswith(f"{name}/{cell}/")])}
                 for cell in args.cells}
        path = Path(args.root, args.out, name, f"{liberty.library_name(where)}.lib")
        liberty.write(path, where, cells, SOURCE)
        print(f"wrote {path.relative_to(root) if path.is_relative_to(root) else path}", flush=True)
    print(f"characterise: {sum(record['transients'] for record in records)} transients in {len(records)} processes, "
          f"{time.monotonic() - start:.0f} s", flush=True)
    return 0
