"""Divide-by-2 sweep: measurement, energy, rules and pick"""

from types import SimpleNamespace

import pytest

from mesa_clk.layout.div2 import SIZES
from mesa_clk.studies import div2_sweep as sweep
from mesa_clk.studies.spice import SpiceError, corner, marked, models_path, run

VDD = 1.8
POINT = sweep.Point(wn_clk=0.42, wp_clk=0.42, wp_ti3=0.42, wn_nand=0.42, wn_out=0.42, wp_out=0.64)
NOMINAL = {"divides": True, "energy": 56.0, "delay_rise": 400.0, "delay_fall": 250.0, "slew": 100.0, "duty": 49.5}


def toggle_source() -> str:
    """A state source that flips at the 50 % crossing of every rising CLK edge, as an ideal divider's would."""
    ramp = sweep.SLEW_PS / 0.6 / 1000
    points, state = ["0 0"], 0
    for index in range(sweep.EDGES):
        at = sweep.edge(index) + ramp / 2
        points += [f"{at - 0.0005:.5f}n {state}", f"{at + 0.0005:.5f}n {1 - state}"]
        state = 1 - state
    return "pwl(" + " ".join(points) + ")"


# An ideal divider: Q is switched to VPWR or VGND through 10 kohm by the toggle state. With the 5 fF load
# that is a 50 ps time constant, which the 10 ps step resolves.
TOGGLE = f""".subckt toggle CLK RESET_B VGND VNB VPB VPWR Q
vstate state 0 {toggle_source()}
s_up VPWR Q state 0 closes_high
s_down Q VGND 0 state closes_low
.model closes_high sw vt=0.5 vh=0.01 ron=10k roff=1e15
.model closes_low sw vt=-0.5 vh=0.01 ron=10k roff=1e15
.ends"""

STUCK = """.subckt stuck CLK RESET_B VGND VNB VPB VPWR Q
r_q Q VGND 10k
.ends"""


def row(tt=None, ss=None, energy=None, point=POINT):
    made = {"point": point, "tt": NOMINAL | (tt or {}), "ss": NOMINAL | (ss or {})}
    if energy is not None:
        made["tt"]["energy"] = energy
    return made


def record(**changes):
    made = {name: (VDD if index % 2 else 0.0) for index, name in enumerate(sweep.LEVELS)}
    made |= {"rise_nth": 63e-9, "rise_last": 63e-9, "fall_nth": 73e-9, "fall_last": 73e-9, "delay_rise": 400e-12, "delay_fall": 250e-12,
             "slew_rise": 100e-12, "slew_fall": 80e-12, "high": 9.9e-9, "period": 20e-9, "q_supply": -100e-15, "q_clock": -10e-15, "leak": 0.0}
    return made | changes


def test_nominal_point_is_kept():
    assert sweep.faults(row()) == []


@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_slew_limit(corner_name):
    limit = sweep.SLEW_LIMITS[corner_name]
    assert sweep.faults(row(**{corner_name: {"slew": limit - 0.1}})) == []
    assert sweep.faults(row(**{corner_name: {"slew": limit + 0.1}})) == [f"{corner_name} slew"]


@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_duty_limits(corner_name):
    low, high = sweep.DUTY_LIMITS
    for inside in (low + 0.01, high - 0.01):
        assert sweep.faults(row(**{corner_name: {"duty": inside}})) == [f"{corner_name} duty margin"]
    for outside in (low - 0.01, high + 0.01):
        assert sweep.faults(row(**{corner_name: {"duty": outside}})) == [f"{corner_name} duty"]


@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_duty_margin(corner_name):
    low, high = sweep.DUTY_KEPT
    assert sweep.DUTY_LIMITS[0] < low and high < sweep.DUTY_LIMITS[1]
    for inside in (low + 0.01, high - 0.01):
        assert sweep.faults(row(**{corner_name: {"duty": inside}})) == []
    for past in (low - 0.01, high + 0.01):
        assert sweep.faults(row(**{corner_name: {"duty": past}})) == [f"{corner_name} duty margin"]


@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_divider_must_divide_at_each_corner(corner_name):
    assert sweep.faults(row(**{corner_name: {"divides": False, "slew": None, "duty": None}})) == [f"{corner_name} fails"]


def test_levels_within_tolerance():
    margin = sweep.LEVEL_TOLERANCE * VDD
    assert sweep.divides(record(level0=margin - 0.001, level1=VDD - margin + 0.001), VDD)
    assert not sweep.divides(record(level0=margin + 0.001), VDD)
    assert not sweep.divides(record(level1=VDD - margin - 0.001), VDD)


def test_extra_crossing_fails_division():
    assert not sweep.divides(record(rise_last=75e-9), VDD)
    assert not sweep.divides(record(fall_last=79e-9), VDD)
    assert not sweep.divides(record(rise_nth=0.0, rise_last=0.0), VDD)


@pytest.mark.parametrize("edges", [(151e-12, 10e-12), (10e-12, 151e-12)])
def test_slew_is_the_worse_edge(edges):
    assert sweep.figures(record(slew_rise=edges[0], slew_fall=edges[1]), VDD)["slew"] == pytest.approx(151.0)


def test_duty_is_high_time_over_period():
    assert sweep.figures(record(high=9.6e-9), VDD)["duty"] == pytest.approx(48.0)


@pytest.mark.parametrize("order", [(56.0, 57.0), (57.0, 56.0)])
def test_pick_takes_least_tt_energy(order):
    rows = [row(energy=order[0]), row(energy=order[1])]
    assert sweep.pick(rows)["tt"]["energy"] == 56.0


def test_pick_skips_a_rejected_point():
    rows = [row(energy=50.0, ss={"duty": 47.9}), row(energy=57.0)]
    assert sweep.pick(rows)["tt"]["energy"] == 57.0
    assert sweep.pick(rows[:1]) is None


def test_pick_skips_a_point_inside_the_limits_but_not_the_margin():
    rows = [row(energy=50.0, ss={"duty": 48.3}), row(energy=57.0, ss={"duty": 48.6})]
    assert sweep.pick(rows)["tt"]["energy"] == 57.0


def test_best_duty_when_nothing_is_kept():
    rows = [row(ss={"duty": 48.2}), row(ss={"duty": 48.4}, point=sweep.Point(0.55, 0.42, 0.49, 0.42, 0.42, 0.64)),
            row(ss={"divides": False, "duty": None})]
    assert sweep.pick(rows) is None
    assert sweep.best_duty(rows)["point"].wn_clk == 0.55
    assert sweep.best_duty(rows[2:]) is None


def test_grid_leaves_out_what_the_layout_refuses(monkeypatch):
    def generator(name, size):
        if size["wn_out"] == 0.52 and size["wp_out"] == 1.0:
            raise ValueError(f"{name}: no room")
        return SimpleNamespace(component=SimpleNamespace(delete=lambda: None))

    monkeypatch.setattr(sweep, "div2", generator)
    points, refused = sweep.grid()
    total = len(sweep.WN_CLK) * len(sweep.WP_CLK) * len(sweep.WP_TI3) * len(sweep.WN_NAND) * len(sweep.WN_OUT) * len(sweep.WP_OUT)
    print(f"div2 grid with a stand-in generator: {len(points)} held, {len(refused)} refused of {total}")
    assert total == 192 and len(points) + len(refused) == total
    assert refused and all(point.wn_out == 0.52 and point.wp_out == 1.0 for point in refused)
    assert not any(point.wn_out == 0.52 and point.wp_out == 1.0 for point in points)


def test_layout_generator_decides_the_fit():
    assert sweep.fits(sweep.Point(**SIZES[sweep.CELL]))
    assert not sweep.fits(sweep.Point(0.42, 0.42, 0.42, 0.42, 0.42, 3.0))


def test_energy_arithmetic():
    # 100 fC from VPWR and 10 fC from CLK over four transitions
    assert sweep.energy_fj(record(), VDD) == pytest.approx(VDD * 110 / 4)
    # charge returned to the clock driver is not a saving
    assert sweep.energy_fj(record(q_clock=5e-15), VDD) == pytest.approx(VDD * 100 / 4)


def test_leakage_is_taken_off():
    leak = -1e-9
    expected = VDD * (100e-15 - 1e-9 * sweep.window_ns() * 1e-9 + 10e-15) / 4 * 1e15
    assert sweep.energy_fj(record(leak=leak), VDD) == pytest.approx(expected)


def test_window_is_whole_output_periods_after_two():
    first, last = sweep.WINDOW_EDGES
    assert first >= 4 and (last - first) % 2 == 0 and last - first >= 4
    assert last <= sweep.EDGES and sweep.EDGES >= 8


def test_garbled_record_fails(monkeypatch, tmp_path):
    with pytest.raises(SpiceError, match="unreadable value"):
        marked("@@ wn_out=0.42 delay_rise=failed\n")
    sizes = " ".join(f"{size}={getattr(POINT, size)}" for size in sweep.SIZES)
    monkeypatch.setattr(sweep, "models_path", lambda: tmp_path / "none.lib")
    monkeypatch.setattr(sweep, "run", lambda deck, folder: f"@@ {sizes} high=nan% period=2e-08\n")
    with pytest.raises(SpiceError, match="unreadable value high=nan%"):
        sweep.simulate("", [POINT], "tt", tmp_path)


def test_missing_figure_fails():
    broken = record()
    del broken["q_supply"]
    with pytest.raises(SpiceError, match="lacks q_supply"):
        sweep.figures(broken, VDD)


def test_missing_or_misplaced_record_fails(monkeypatch, tmp_path):
    sizes = " ".join(f"{size}={getattr(POINT, size)}" for size in sweep.SIZES)
    monkeypatch.setattr(sweep, "models_path", lambda: tmp_path / "none.lib")
    monkeypatch.setattr(sweep, "run", lambda deck, folder: f"@@ {sizes}\n")
    with pytest.raises(SpiceError, match="1 records for 2 points"):
        sweep.simulate("", [POINT, POINT], "tt", tmp_path)
    other = sweep.Point(0.42, 0.42, 0.42, 0.42, 0.52, 0.64)
    with pytest.raises(SpiceError, match="out of order"):
        sweep.simulate("", [other], "tt", tmp_path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(SpiceError, match="unknown corner 'nokit'"):
        sweep.deck(TOGGLE, [POINT], "nokit", tmp_path / "models.lib")


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(SpiceError, match="ngspice failed"):
        run("* broken\nxdut a b nosuchcell\n.end\n", tmp_path / "run")


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not on PATH"):
        run("* empty\n.end\n", tmp_path / "run")


def test_missing_models_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="is missing"):
        models_path()


def test_schematic_without_the_cell_fails():
    with pytest.raises(SpiceError, match="no .subckt"):
        sweep.parametrised(".subckt other A X\n.ends\n")
    with pytest.raises(SpiceError, match="has no XMN1, .*XMN14"):
        sweep.parametrised(f".subckt {sweep.CELL} CLK Q\nXMP1 clkb CLK VPWR VPB p w=0.42 l=0.15\n.ends\n")
    with pytest.raises(SpiceError, match="has no XMN10"):
        sweep.parametrised(f".subckt {sweep.CELL} CLK Q\n" + "\n".join(f"{name} a b c d p w=0.42 l=0.15" for name in sweep.SWEPT
                                                                     if name != "XMN10") + "\n.ends\n")


def test_parametrised_schematic():
    body = sweep.schematic()
    devices = [line for line in body.splitlines() if line.startswith("X")]
    assert len(devices) == 28 and all(" ad={" in line and " ps={" in line for line in devices)
    for size in sweep.SIZES:
        assert body.count(f"w={{{size}}}") == (2 if size == "wp_ti3" else 1)
    assert [line.split()[0] for line in devices if "w={wn_nand}" in line] == ["XMN10"]
    assert [line.split()[1:4] for line in devices if line.startswith("XMN10 ")] == [["s2", "RESET_B", "c2"]]
    assert sum(" w=0.42 " in line for line in devices) == 21
    assert body.count("cwire_") == len(sweep.WIRING_FF)
    assert "cwire_RESET_B RESET_B VGND 0.76f" in body


def test_buffered_clock_reaches_only_the_first_inverter():
    body = sweep.buffered(sweep.schematic())
    devices = [line.split() for line in body.splitlines() if line.startswith("X")]
    assert len(devices) == 30
    assert sorted(fields[0] for fields in devices if fields[2] == "CLK") == ["XMN1", "XMP1"]
    assert sorted(fields[0] for fields in devices if fields[2] == "clkp") == ["XMN7", "XMN9", "XMP13", "XMP3"]
    assert sorted(fields[0] for fields in devices if fields[2] == "clkb") == ["XMN13", "XMN1B", "XMN3", "XMP1B", "XMP7", "XMP9"]
    assert body.startswith(f".subckt {sweep.BUFFERED} ")


def test_energy_of_a_bare_capacitor_matches_hand_calculation(tmp_path):
    """An ideal divider charges the 5 fF load from VPWR once per output period, so rising plus falling is C V^2."""
    models = tmp_path / "empty.lib"
    models.write_text("* no devices\n.lib tt\n.endl tt\n")
    output = run(sweep.deck(TOGGLE, [POINT], "tt", models, name="toggle", load_ff=5.0), tmp_path / "run")
    result = sweep.figures(marked(output)[0], VDD)
    expected = 5e-15 * VDD**2 * 1e15
    print(f"bare 5 fF load: {2 * result['energy']:.3f} fJ for a rise and a fall, hand calculation {expected:.3f} fJ")
    assert 2 * result["energy"] == pytest.approx(expected, rel=0.02)
    assert result["divides"]
    assert result["duty"] == pytest.approx(50.0, abs=0.05)
    # 50 % delay of the RC step is R C ln 2 and its 20 % to 80 % slew R C ln 4
    tau = 10e3 * 5e-15 * 1e12
    print(f"bare 5 fF load: delays {result['delay_rise']:.2f} and {result['delay_fall']:.2f} ps, hand calculation {tau * 0.6931:.2f} ps")
    for name in ("delay_rise", "delay_fall"):
        assert result[name] == pytest.approx(tau * 0.6931, abs=1.5)
    assert result["slew"] == pytest.approx(tau * 1.3863, rel=0.03)


def test_stuck_output_is_reported_not_raised(tmp_path):
    models = tmp_path / "empty.lib"
    models.write_text("* no devices\n.lib ss\n.endl ss\n")
    output = run(sweep.deck(STUCK, [POINT], "ss", models, name="stuck"), tmp_path / "run")
    result = sweep.figures(marked(output)[0], corner("ss").vdd)
    print(f"stuck output: divides {result['divides']}")
    assert not result["divides"] and result["duty"] is None


def test_cell_divides_and_its_sizes_take_effect(tmp_path):
    narrow = sweep.Point(wn_clk=0.42, wp_clk=0.42, wp_ti3=0.42, wn_nand=0.42, wn_out=0.42, wp_out=0.55)
    wide = sweep.Point(wn_clk=0.42, wp_clk=0.42, wp_ti3=0.49, wn_nand=0.42, wn_out=0.42, wp_out=0.64)
    print("div2 cell: two points at tt")
    results = sweep.simulate(sweep.schematic(), [narrow, wide], "tt", tmp_path / "tt")
    for point, result in zip((narrow, wide), results):
        print(f"div2 cell at {point}: {result}")
    assert all(result["divides"] for result in results)
    assert results[1]["slew"] < results[0]["slew"]
    assert results[1]["delay_rise"] < results[0]["delay_rise"]
