"""ngspice runs for the studies"""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": {"process": "tt", "vdd": 1.8, "temp": 25}, "ss": {"process": "ss", "vdd": 1.6, "temp": 100}}
MARK = "@@"


class SpiceError(RuntimeError):
    """ngspice failed, or printed less than was asked of it."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corner(name: str) -> Corner:
    if name not in CORNERS:
        raise SpiceError(f"unknown corner {name!r}: known corners are {', '.join(CORNERS)}")
    return Corner(name, **CORNERS[name])


def models_path() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the device models can't be found")
    path = Path(root) / MODELS
    if not path.is_file():
        raise SpiceError(f"{path} is missing")
    return path


def run(deck: str, folder: Path, timeout: int = 900) -> str:
    """Run one deck in batch mode with one thread; return what it printed."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SpiceError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset rndseed=1\nset ngbehavior=hsa\n")
    try:
        done = subprocess.run([ngspice, "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice did not finish {path} within {timeout} s") from None
    output = done.stdout + done.stderr
    (folder / "deck.log").write_text(output)
    if done.returncode or re.search(r"^\s*Error\b|could not find a valid modelname", output, re.M | re.I):
        raise SpiceError(f"ngspice failed on {path}; see {folder / 'deck.log'}")
    return output


def marked(output: str) -> list[dict[str, float]]:
    """The records a deck printed as '@@ name=value ...' lines, in order."""
    records = []
    for line in output.splitlines():
        if line.startswith(MARK):
            record = {}
            for key, value in re.findall(r"(\w+)=(\S+)", line):
                try:
                    record[key] = float(value)
                except ValueError:
                    raise SpiceError(f"unreadable value {key}={value} in {line!r}") from None
            records.append(record)
    return records


def with_diffusion(line: str, drain: float, source: float) -> str:
    """A device line with the drain and source areas and perimeters of its width, for diffusions of these lengths."""
    width = re.search(r"\bw=(\S+)", line)[1].strip("{}")
    return line + (f" ad={{{width}*{drain}}} pd={{2*({width}+{drain})}}"
                   f" as={{{width}*{source}}} ps={{{width}+{2 * source}}}")


def wiring(capacitance_ff: dict[str, float]) -> list[str]:
    """Lumped wiring capacitors to VGND, one per net."""
    return [f"cwire_{net} {net} VGND {value}f" for net, value in capacitance_ff.items()]

