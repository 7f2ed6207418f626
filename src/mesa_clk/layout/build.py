"""Write the GDS of every mesa_clk cell"""

import argparse
import sys
from pathlib import Path

from .delay import delay
from .div2 import div2
from .mux2 import mux2
from .tap import tap

GENERATORS = {"mesa_clk__delay_1": delay, "mesa_clk__div2_1": div2, "mesa_clk__mux2_1": mux2, "mesa_clk__tap_1": tap}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Write build/gds/CELL.gds for mesa_clk cells.")
    parser.add_argument("cells", nargs="*", help="cells to write (default: all)")
    parser.add_argument("--out", default="build/gds", help="output folder")
    args = parser.parse_args(argv)
    names = args.cells or list(GENERATORS)
    unknown = [name for name in names if name not in GENERATORS]
    if unknown:
        print(f"unknown cell: {', '.join(unknown)}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        cell = GENERATORS[name](name)
        path = out / f"{name}.gds"
        cell.component.write_gds(path, with_metadata=False)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
