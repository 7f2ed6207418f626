"""ngspice runs for the studies"""

import os
import re
import queue
import shutil
import subprocess
import threading
import time
from dataclasses import dataclass
from pathlib import Path

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": {"process": "tt", "vdd": 1.8, "temp": 25, "passives": "nom"},
           "ss": {"process": "ss", "vdd": 1.6, "temp": 100, "passives": "high"}}
MARK = "@@"


class SpiceError(RuntimeError):
    """ngspice failed, or printed less than was asked of it."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = "nom"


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


def model_cards(where: Corner) -> list[str]:
    """The cards of the corner's section of the combined model library, its own sections written out, with the
    corner's resistor and capacitor models swapped in, because the kit pairs those only with typical transistors."""
    path = models_path()

    def section(file: Path, name: str):
        found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", file.read_text(), re.S | re.M)
        if not found:
            raise SpiceError(f"{file} has no section {name}")
        for line in found[1].split("\n"):
            words = [word.strip("\"'") for word in line.split()]
            if line.startswith(".lib "):
                yield from section(file.parent / words[1], words[2])
            elif line.startswith(".include "):
                yield f".include {file.parent / words[1]}"
            elif line.startswith("."):
                yield line

    text = "\n".join(section(path, where.process))
    if where.passives != "nom":
        text = text.replace("res_nom", f"res_{where.passives}").replace("cap_nom", f"cap_{where.passives}")
    return text.split("\n")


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



class Session:
    """One ngspice process in pipe mode, kept open so that the models are read once for many analyses."""

    END = "@@end"
    started = 0  # sessions this process has launched, for the launch count of make lib

    def __init__(self, deck: str, folder: Path, timeout: int = 900):
        ngspice = shutil.which("ngspice")
        if not ngspice:
            raise SpiceError("ngspice is not on PATH")
        folder.mkdir(parents=True, exist_ok=True)
        self.folder, self.timeout, self.count = folder, timeout, 0
        (folder / "deck.sp").write_text(deck)
        (folder / ".spiceinit").write_text("set num_threads=1\nset rndseed=1\nset ngbehavior=hsa\n")
        self.log = open(folder / "session.log", "w")
        Session.started += 1
        self.process = subprocess.Popen([ngspice, "-p", "deck.sp"], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.command("set wr_singlescale\nset wr_vecnames")

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, text: str) -> str:
        """Send commands; return what ngspice printed for them, or fail on any error it reports."""
        self.count += 1
        marker = f"{self.END} {self.count}"
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SpiceError(f"ngspice in {self.folder} has stopped; see {self.folder / 'session.log'}") from None
        lines, deadline = [], time.monotonic() + self.timeout
        while True:
            try:
                line = self.lines.get(timeout=max(0.0, deadline - time.monotonic()))
            except queue.Empty:
                self.close()
                raise SpiceError(f"ngspice in {self.folder} gave no answer within {self.timeout} s") from None
            if line is None:
                self.log.flush()
                raise SpiceError(f"ngspice in {self.folder} stopped; see {self.folder / 'session.log'}")
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        output = "".join(lines)
        if found := re.search(r"^\s*Error\b.*|Timestep too small|simulation\(s\) aborted|could not find a valid modelname|no such vector", output, re.M | re.I):
            self.log.flush()
            raise SpiceError(f"ngspice reported {found[0].strip()!r} in {self.folder} after {text.splitlines()[0]!r}; see {self.folder / 'session.log'}")
        return output

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()
