"""Write LEF abstracts with Magic from the built GDS"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from .cells import ROOT, pins

MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"


def write_lef(name: str, gds: Path, lef: Path, work: Path) -> None:
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} is missing: run make gds first")
    magic = shutil.which("magic")
    if not magic:
        raise FileNotFoundError("magic is not on PATH")
    rc = Path(os.environ.get("PDK_ROOT", "")) / MAGICRC
    if not rc.is_file():
        raise FileNotFoundError(f"{rc} is missing: set PDK_ROOT")
    work.mkdir(parents=True, exist_ok=True)
    lef.parent.mkdir(parents=True, exist_ok=True)
    lef.unlink(missing_ok=True)
    env = os.environ | {"CELL": name, "GDS": str(gds.resolve()), "LEF": str(lef.resolve()),
                        "PINS": " ".join(f"{pin.name} {pin.direction} {pin.use}" for pin in pins(name))}
    run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "scripts" / "lef.tcl")],
                         cwd=work, env=env, capture_output=True, text=True, timeout=300)
    (work / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode or not lef.is_file():
        raise RuntimeError(f"magic did not write {lef}; see {work / (name + '.log')}")
    lef.write_text(f"# {name}: written by Magic from build/gds/{name}.gds with scripts/lef.tcl (make lef); do not edit\n"
                   + lef.read_text())


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Write build/lef/CELL.lef from build/gds/CELL.gds with Magic.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/lef")
    args = parser.parse_args(argv)
    for name in args.cells:
        lef = Path(args.out) / f"{name}.lef"
        try:
            write_lef(name, Path(args.gds) / f"{name}.gds", lef, Path("build/magic") / name)
        except (OSError, RuntimeError, ValueError) as error:
            print(f"lef: {name}: {error}", file=sys.stderr)
            return 1
        print(f"wrote {lef}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
