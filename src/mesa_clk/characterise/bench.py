"""Characterisation bench on an extracted netlist"""

import re
from pathlib import Path

import numpy as np

from mesa_clk.studies.spice import Corner, Session, SpiceError, model_cards

SUPPLIES = {"VPWR": True, "VPB": True, "VGND": False, "VNB": False}
LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8  # slew and delay thresholds, shares of the swing
RAMP_PER_SLEW = 1 / (UPPER - LOWER)  # a straight ramp lasts this many slews from rail to rail
MAX_STEP = 10e-12  # s, largest time step; half of it under input slews faster than QUICK_SLEW
QUICK_SLEW = 35e-12


class CharacteriseError(RuntimeError):
    """A netlist, a measurement or a search could not give its figure."""


def read_ports(path: Path, cell: str) -> list[str]:
    """The ports of the cell's subcircuit in an extracted netlist, in order."""
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing: run 'make extract' (signoff extract) first")
    text = path.read_text(errors="replace")
    header = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not header or not re.search(r"^\.ends\b", text[header.end():], re.M | re.I):
        raise CharacteriseError(f"{path} holds no complete .subckt {cell} ... .ends")
    ports = header[1].split()
    body = text[header.end():]
    for line in body.splitlines():
        if line.strip() and not re.match(r"^(\*|[XxCcRrMm]\S*\s|\.ends\b|\+)", line.strip()):
            raise CharacteriseError(f"{path}: unreadable line {line.strip()[:60]!r}")
        if re.match(r"^\.ends\b", line.strip(), re.I):
            break
    return ports


class Waves:
    """Vectors that one transient wrote, by name."""

    def __init__(self, path: Path):
        try:
            with open(path) as stream:
                names = stream.readline().split()
            data = np.loadtxt(path, skiprows=1, ndmin=2)
        except (OSError, ValueError) as error:
            raise CharacteriseError(f"unreadable waveform file {path}: {error}") from None
        if not names or data.shape[1] != len(names):
            raise CharacteriseError(f"waveform file {path} has {data.shape[1]} columns for {len(names)} names")
        self.vectors = {name.lower(): data[:, at] for at, name in enumerate(names)}
        self.time = self.vectors["time"]

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower()
        if key not in self.vectors:
            raise CharacteriseError(f"no vector {name} in the waveform file")
        return self.vectors[key]

    def crossings(self, name: str, level: float, edge: int, after: float = 0.0) -> np.ndarray:
        """Times at which the vector crosses level rising (edge 1) or falling (edge 0), after a time."""
        values, time = self[name], self.time
        above = values >= level
        at = np.nonzero(above[1:] != above[:-1])[0]
        at = at[above[at + 1] == bool(edge)]
        share = (level - values[at]) / (values[at + 1] - values[at])
        times = time[at] + share * (time[at + 1] - time[at])
        return times[times > after]

    def first(self, name: str, level: float, edge: int, after: float = 0.0) -> float:
        found = self.crossings(name, level, edge, after)
        return float(found[0]) if len(found) else np.inf

    def at(self, name: str, when: float) -> float:
        return float(np.interp(when, self.time, self[name]))

    def span(self, name: str, start: float, stop: float) -> tuple[float, float]:
        inside = (self.time >= start) & (self.time <= stop)
        values = self[name][inside]
        return float(values.min()), float(values.max())

    def charge(self, source: str, start: float, stop: float) -> float:
        """Charge that a voltage source delivers into its + node over a window, in coulombs."""
        current = -self[f"i({source})"]
        inside = (self.time >= start) & (self.time <= stop)
        time = np.concatenate([[start], self.time[inside], [stop]])
        values = np.concatenate([[np.interp(start, self.time, current)], current[inside], [np.interp(stop, self.time, current)]])
        return float(np.trapezoid(values, time))


class Bench:
    """One ngspice session on one cell at one corner: sources, loads and stored state change between transients."""

    def __init__(self, cell: str, where: Corner, netlist: Path, folder: Path, inputs: list[str], outputs: list[str],
                 nodes: list[str] = ()):
        self.cell, self.corner, self.folder = cell, where, folder
        self.ports = read_ports(netlist, cell)
        missing = [pin for pin in [*inputs, *outputs] if pin not in self.ports]
        if missing:
            raise CharacteriseError(f"{netlist} has no port {', '.join(missing)} on {cell}")
        self.inputs, self.outputs, self.nodes, self.vdd = list(inputs), list(outputs), list(nodes), where.vdd
        self.state, self.count, self.step = {node: 0.0 for node in self.nodes}, 0, MAX_STEP
        lines = [f"* {cell} characterisation bench, corner {where.name}", *model_cards(where), f".temp {where.temp}",
                 f".param vdd={where.vdd}", ".option seed=1"]
        lines += [f".param ic_{node}=0" for node in self.nodes]
        lines += [f"v{port.lower()} {port} 0 {where.vdd if high else 0}" for port, high in SUPPLIES.items() if port in self.ports]
        lines += [f"v{pin.lower()} {pin} 0 pwl(0 0 1 0)" for pin in self.inputs]
        lines += [f"c{pin.lower()} {pin} 0 1f" for pin in self.outputs]
        lines.append(f".include {netlist.resolve()}")
        lines.append(f"xdut {' '.join(self.ports)} {cell}")
        if self.nodes:
            lines.append(".ic " + " ".join(f"v(xdut.{node})={{ic_{node}}}" for node in self.nodes))
        lines.append(".end")
        self.session = Session("\n".join(lines) + "\n", folder)
        self.probes = [f"v({pin})" for pin in [*self.inputs, *self.outputs]] + [f"i(v{port.lower()})" for port in SUPPLIES if port in self.ports]
        self.probes += [f"i(v{pin.lower()})" for pin in self.inputs]

    def close(self):
        self.session.close()

    def ramp(self, slew: float) -> float:
        return slew * RAMP_PER_SLEW

    def transient(self, sources: dict[str, list[tuple[float, float]]], loads: dict[str, float], state: dict[str, float],
                  stop: float, probes: list[str] = (), step: float | None = None, gear: bool = False) -> Waves:
        """One transient from the stored state given (node: volts), with PWL sources (pin: [(s, volts)])."""
        state = {node: state.get(node, 0.0) for node in self.nodes}
        commands = []
        if state != self.state:
            commands += [f"alterparam ic_{node}={volts:.6g}" for node, volts in state.items()] + ["reset"]
            self.state = state
        for pin in self.inputs:
            points = sources.get(pin)
            if not points:
                raise CharacteriseError(f"no waveform for input {pin}")
            times = [time for time, _ in points]
            if any(later <= earlier for earlier, later in zip(times, times[1:])) or times[0] != 0:
                raise CharacteriseError(f"the waveform of {pin} does not start at 0 and rise in time: {times}")
            commands.append(f"alter @v{pin.lower()}[pwl]=[ " + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + " ]")
        for pin in self.outputs:
            commands.append(f"alter c{pin.lower()} {loads.get(pin, 0.0) + 1e-18:.6g}")
        self.count += 1
        step = step or self.step_for(sources)
        path = self.folder / "wave.txt"
        # each run's vectors are dropped once written, so that memory does not grow over a long session
        analysis = [f"tran {step:.3g} {stop:.6g} 0 {step:.3g}", f"wrdata {path.name} {' '.join([*self.probes, *probes])}", "destroy all"]
        if gear:
            # set after any reset, which restores the deck's options
            analysis = ["option method=gear", *analysis, "option method=trap"]
        try:
            self.session.command("\n".join(commands + analysis))
        except SpiceError as error:
            if "too small" not in str(error):
                raise CharacteriseError(str(error)) from None
            # run once more with Gear integration, which gets past the rare step failure of trapezoidal
            # integration at a sharp corner of a source; the run is counted as another transient
            self.count += 1
            try:
                self.session.command("\n".join(["option method=gear", *analysis, "option method=trap"]))
            except SpiceError as again:
                raise CharacteriseError(str(again)) from None
        return Waves(path)

    def step_for(self, sources: dict[str, list[tuple[float, float]]]) -> float:
        """The largest time step: the bench's own, halved when any input edge is faster than QUICK_SLEW, because
        at 10 ps slews a 10 ps step moves the delay by 1 ps against a 1 ps step."""
        ramps = [later[0] - earlier[0] for points in sources.values() for earlier, later in zip(points, points[1:])
                 if later[1] != earlier[1]]
        return self.step / 2 if ramps and min(ramps) / RAMP_PER_SLEW < QUICK_SLEW else self.step

    def leakage(self, levels: dict[str, float], state: dict[str, float]) -> tuple[float, dict[str, float]]:
        """Power drawn from the supplies with the inputs held, once the stored state given has settled, and the
        outputs' levels then. 200 ns in 1 ns steps lets every node settle, and the last point is taken. Gear
        integration is used, because trapezoidal integration rings at such steps and gave leakage of the wrong
        sign, hundreds of nanowatts, where the operating point gives tens of picowatts; 5 ns steps still read
        a cleared divider 22 % high."""
        sources = {pin: [(0.0, levels[pin]), (1.0, levels[pin])] for pin in self.inputs}
        waves = self.transient(sources, {}, state, 200e-9, step=1e-9, gear=True)
        watts = sum(self.vdd * -waves[f"i(v{port.lower()})"][-1] for port, high in SUPPLIES.items() if high and port in self.ports)
        return float(watts), {pin: float(waves[f"v({pin})"][-1]) for pin in self.outputs}
