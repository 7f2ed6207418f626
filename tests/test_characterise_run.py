"""make lib: plan, launches, inputs, the Liberty writer and the time step"""

import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from mesa_clk.characterise import libread, liberty
from mesa_clk.characterise.bench import MAX_STEP, Bench, CharacteriseError, Waves
from mesa_clk.characterise.plan import CELLS, CORNERS, parts
from mesa_clk.characterise.recipes import Delay, Recipe
from mesa_clk.characterise.run import MODELS, main
from mesa_clk.studies.spice import corner

ROOT = Path(__file__).resolve().parents[1]
LAUNCHES = ROOT / "build" / "char" / "launches.json"


# launches of the last make lib

def test_make_lib_started_one_process_per_planned_part():
    if not LAUNCHES.is_file():
        pytest.fail(f"{LAUNCHES} is missing: run make lib first")
    record = json.loads(LAUNCHES.read_text())
    planned = sorted(part.key for part in parts(CELLS, CORNERS))
    print(f"{len(planned)} parts planned, {len(record['parts'])} run, {sum(part['launches'] for part in record['parts'].values())} launches")
    assert record["planned"] == planned
    assert sorted(record["parts"]) == planned
    assert all(part["launches"] == 1 for part in record["parts"].values())


def test_plan_has_one_part_list_per_cell_and_the_tap_none():
    keys = [part.key for part in parts(CELLS, CORNERS)]
    assert len(keys) == len(set(keys))
    assert not [key for key in keys if "tap" in key]
    assert {key.split("/")[0] for key in keys} == set(CORNERS)


# inputs that can't be read

def test_missing_netlist_stops_before_any_process(tmp_path, capsys):
    assert main(["--root", str(tmp_path), "--cells", "mesa_clk__delay_1", "--corners", "tt"]) == 2
    said = capsys.readouterr().err
    print(said)
    assert "missing" in said and "make extract" in said


def test_garbled_netlist_stops_before_any_process(tmp_path, capsys):
    folder = tmp_path / "build" / "extracted"
    folder.mkdir(parents=True)
    (folder / "mesa_clk__delay_1.spice").write_text(".subckt mesa_clk__delay_1 A VGND VNB VPB VPWR X\n%% garbled\n.ends\n")
    assert main(["--root", str(tmp_path), "--cells", "mesa_clk__delay_1", "--corners", "tt"]) == 2
    assert "unreadable line" in capsys.readouterr().err


def test_unknown_corner_or_cell_stops(tmp_path, capsys):
    assert main(["--root", str(tmp_path), "--corners", "nocorner"]) == 2
    assert main(["--root", str(tmp_path), "--cells", "mesa_clk__nocell_1"]) == 2
    print(capsys.readouterr().err)


# the Liberty writer against a hand-made model

def test_liberty_units_and_groups(tmp_path):
    results = {
        "arcs": [{"pin": "Q", "related": "CLK", "type": "rising_edge", "sense": "non_unate",
                  "tables": {"cell_rise": [[1e-9 * (row + column / 10) for column in range(5)] for row in range(5)]}}],
        "constraints": [{"pin": "RESET_B", "related": "CLK", "type": "recovery_rising",
                         "tables": {"rise_constraint": [[-20e-12, 10e-12, 30e-12]] * 3}}],
        "pulses": [{"pin": "CLK", "key": "rise_constraint", "values": [200e-12, 300e-12, 400e-12]}],
        "power": [{"pin": "Q", "related": "CLK", "tables": {"rise_power": [[30e-15] * 5] * 5}}],
        "capacitance": {"CLK": {"rise": 2e-15, "fall": 1e-15}},
        "leakage": [{"when": "!CLK", "value": 40e-12}, {"when": "CLK", "value": 60e-12}],
        "min_period": {"CLK": 563e-12},
    }
    model = MODELS["mesa_clk__div2_1"] | {"area": 22.5216, "ports": ["CLK", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
                                          "inputs": ["CLK", "RESET_B"], "outputs": ["Q"], "results": results}
    path = tmp_path / "test.lib"
    liberty.write(path, corner("tt"), {"mesa_clk__div2_1": model}, "a test")
    library = libread.read(path)
    cell = libread.cell(library, "mesa_clk__div2_1")
    pins = libread.pins(cell)
    clock = pins["CLK"]
    assert float(clock.attributes["min_period"]) == pytest.approx(0.563)
    assert float(clock.attributes["rise_capacitance"]) == pytest.approx(0.002)
    assert float(clock.attributes["capacitance"]) == pytest.approx(0.0015)
    arc = libread.timings(pins["Q"])[0]
    table = libread.table(arc, "cell_rise")
    assert table.values[3][2] == pytest.approx(3.2)
    assert table.index_1[2] == pytest.approx(0.1225) and table.index_2[2] == pytest.approx(0.0088)
    recovery = libread.table(libread.timings(pins["RESET_B"])[0], "rise_constraint")
    assert recovery.values[0][0] == pytest.approx(-0.02)
    pulse = libread.table(libread.timings(clock)[0], "rise_constraint")
    assert pulse.values == pytest.approx([0.2, 0.3, 0.4])
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(0.05)
    power = pins["Q"].child("internal_power").child("rise_power")
    assert float(power.complex_values("values")[0].split(",")[0]) == pytest.approx(0.03)
    assert cell.child("ff") is not None
    assert library.attributes["nom_voltage"] == "1.8"


# time step against a 1 ps reference

def test_largest_step_stays_within_a_picosecond_of_a_1_ps_step(tmp_path):
    """At the fastest slew and the lightest load, where the step matters most."""
    netlist = ROOT / "build" / "extracted" / "mesa_clk__delay_1.spice"
    bench = Bench("mesa_clk__delay_1", corner("tt"), netlist, tmp_path, Delay.inputs, Delay.outputs)
    try:
        recipe = Delay(bench, "tt")
        figures = {}
        for step in (1e-12, MAX_STEP):
            bench.step = 2 * step if step == 1e-12 else step  # the bench halves its step under a 10 ps slew
            figures[step] = recipe._point(10e-12, 0.5e-15, 0)
        print({step: {key: value * 1e12 for key, value in found["delay"].items()} for step, found in figures.items()})
        for key in ("delay", "slew"):
            for edge in ("rise", "fall"):
                assert abs(figures[MAX_STEP][key][edge] - figures[1e-12][key][edge]) <= 1e-12
    finally:
        bench.close()


# side states of the mux

def test_mux_tables_take_the_slower_side_state(tmp_path, monkeypatch):
    """At the table centre, where both side states run: a rising X is slower with the other clock low and a falling
    X slower with it high, which is what the points that run one side state take."""
    from mesa_clk.characterise import recipes
    from mesa_clk.characterise.recipes import Mux

    netlist = ROOT / "build" / "extracted" / "mesa_clk__mux2_1.spice"
    bench = Bench("mesa_clk__mux2_1", corner("tt"), netlist, tmp_path, Mux.inputs, Mux.outputs, Mux.nodes)
    try:
        recipe = Mux(bench, "tt")
        both = recipe._side(0, 122.5e-12, 8.8e-15, 0, True)
        seen = []
        monkeypatch.setattr(recipes, "slowest", lambda *values: seen.append(values) or max(values))
        one = recipe._side(0, 122.5e-12, 8.8e-15, 0, True)
        (low_rise, high_rise), (low_fall, high_fall) = seen[0], seen[1]
        short = recipe._side(0, 122.5e-12, 8.8e-15, 0, False)
        print(f"rise {low_rise * 1e12:.1f} / {high_rise * 1e12:.1f} ps, fall {low_fall * 1e12:.1f} / {high_fall * 1e12:.1f} ps, "
              f"clear {one['delay']['clear'] * 1e12:.1f} and {short['delay']['clear'] * 1e12:.1f} ps")
        assert low_rise >= high_rise and high_fall >= low_fall
        assert short["delay"]["rise"] == pytest.approx(both["delay"]["rise"], abs=0.5e-12)
        assert short["delay"]["fall"] == pytest.approx(both["delay"]["fall"], abs=0.5e-12)
        # the clear follows other edges in the two runs, which leave other charges inside; both clear with a handover
        # pending
        assert short["delay"]["clear"] == pytest.approx(both["delay"]["clear"], rel=0.03)
    finally:
        bench.close()


# leakage against an operating point

def test_leakage_of_a_cleared_divider_matches_its_operating_point(tmp_path):
    """RESET_B low fixes every node, so the operating point alone gives the leakage; trapezoidal steps once gave
    hundreds of nanowatts of the wrong sign here."""
    from mesa_clk.characterise.recipes import Divider
    from mesa_clk.studies.spice import model_cards, run

    netlist = ROOT / "build" / "extracted" / "mesa_clk__div2_1.spice"
    bench = Bench("mesa_clk__div2_1", corner("tt"), netlist, tmp_path / "bench", Divider.inputs, Divider.outputs, Divider.nodes)
    try:
        recipe = Divider(bench, "tt")
        watts, outputs = bench.leakage({"CLK": 0.0, "RESET_B": 0.0}, recipe.state(0, 0))
    finally:
        bench.close()
    deck = "\n".join(["* cleared divider at its operating point", *model_cards(corner("tt")), ".temp 25",
                      "vvpwr VPWR 0 1.8", "vvpb VPB 0 1.8", "vvgnd VGND 0 0", "vvnb VNB 0 0", "vclk CLK 0 0", "vreset RESET_B 0 0",
                      f".include {netlist}", "xdut CLK RESET_B VGND VNB VPB VPWR Q mesa_clk__div2_1",
                      ".control", "op", "print -1.8*(i(vvpwr)+i(vvpb))", ".endc", ".end"])
    printed = run(deck, tmp_path / "op")
    operating = float(printed.split("=")[-1].split()[0])
    print(f"leakage {watts * 1e12:.2f} pW from the bench, {operating * 1e12:.2f} pW at the operating point, Q at {outputs['Q']:.3g} V")
    assert outputs["Q"] < 0.1
    assert watts == pytest.approx(operating, rel=0.05)


# pulse widths from several starts

class CurvePulses(Recipe):
    """A recipe whose pulse works once the width passes its start's threshold, with a 500 ps nominal delay."""

    def __init__(self, thresholds: dict):
        super().__init__(SimpleNamespace(vdd=1.8, cell="curve"), "tt", progress=lambda text: None)
        self.thresholds = thresholds

    def pulse_starts(self, pin, high):
        return list(self.thresholds)

    def pulse(self, pin, high, slew, width, nominal, start):
        return 500e-12 if nominal is None else width - self.thresholds[start]


@pytest.mark.parametrize("thresholds", [{"a": 200e-12, "b": 300e-12}, {"b": 300e-12, "a": 200e-12}])
def test_pulse_table_writes_the_longest_start_in_either_order(thresholds):
    found = CurvePulses(thresholds).pulse_tables([("CLK", 0)])
    first = found[0]["values"][0]
    print(f"starts {list(thresholds)}: {first * 1e12:.1f} ps")
    assert found[0]["key"] == "fall_constraint"
    assert 300e-12 <= first <= 300e-12 + 13e-12


@pytest.mark.parametrize("start", [(0, "nowhere"), (1, "reset")])
def test_unknown_divider_pulse_start_fails(start):
    from mesa_clk.characterise.recipes import Divider

    recipe = Divider(SimpleNamespace(vdd=1.8, cell="mesa_clk__div2_1"), "tt", progress=lambda text: None)
    with pytest.raises(CharacteriseError, match="no pulse start"):
        recipe.pulse("CLK", 0, 10e-12, 300e-12, None, start)


def test_divider_pulse_from_a_start_it_never_reached_fails(tmp_path):
    """A run in which Q never left low can't judge a pulse from Q high."""
    from mesa_clk.characterise.recipes import Divider

    class FlatBench(SimpleNamespace):
        def transient(self, sources, loads, state, stop, probes=(), step=None):
            path = tmp_path / "flat.txt"
            path.write_text("time v(Q)\n" + "".join(f"{time:.6g} 0\n" for time in np.linspace(0, stop, 50)))
            return Waves(path)

    recipe = Divider(FlatBench(vdd=1.8, cell="mesa_clk__div2_1"), "tt", progress=lambda text: None)
    with pytest.raises(CharacteriseError, match="Q is not high before the pulse"):
        recipe.pulse("CLK", 0, 10e-12, 300e-12, None, (1, "toggle"))
