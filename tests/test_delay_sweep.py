"""Delay sweep: measurement, energy and verdicts"""

import pytest

from mesa_clk.studies import delay_sweep as sweep
from mesa_clk.studies.spice import SpiceError, marked, run

NOMINAL = {"rise": 0.5e-9, "fall": 0.5e-9, "slew_rise": 100e-12, "slew_fall": 100e-12, "x_end": 0.0}

# An ideal non-inverting switch: X is tied to VPWR while A is high and to VGND while it is low. Its 10 kohm
# with the 5 fF load gives a 50 ps time constant, which the 1 ps step resolves.
SWITCH = """.subckt switch A VGND VNB VPB VPWR X
s_up VPWR X A VGND closes_high
s_down X VGND VGND A closes_low
.model closes_high sw vt=0.9 vh=0.01 ron=10k roff=1e15
.model closes_low sw vt=-0.9 vh=0.01 ron=10k roff=1e15
.ends"""


def row(tt=None, ss=None):
    return {"tt": NOMINAL | (tt or {}), "ss": NOMINAL | (ss or {})}


def test_window_edges():
    assert sweep.verdict(row()) == "in window"
    assert sweep.verdict(row({"rise": 0.449e-9})) == "delay"
    assert sweep.verdict(row({"fall": 0.601e-9})) == "delay"
    assert sweep.verdict(row({"rise": 0.451e-9, "fall": 0.599e-9})) == "in window"


@pytest.mark.parametrize("edges", [(151e-12, 10e-12), (10e-12, 151e-12)])
def test_worst_slew_in_both_orders(edges):
    assert sweep.verdict(row({"slew_rise": edges[0], "slew_fall": edges[1]})) == "slew"
    assert sweep.verdict(row(ss={"slew_rise": edges[0] * 2, "slew_fall": edges[1] * 2})) == "slew"
    assert sweep.verdict(row({"slew_rise": 149e-12, "slew_fall": 149e-12}, {"slew_rise": 299e-12})) == "in window"


def test_slow_corner_must_settle():
    assert sweep.verdict(row(ss={"x_end": 0.2})) == "ss fails"


def test_energy_counts_input_charge_on_its_rising_edge_only():
    record = {"q_supply": -20e-15, "i_high": 0.0, "i_low": 0.0, "q_input": -5e-15}
    assert sweep.energy_fj(record, 1.8) == pytest.approx(1.8 * 25 / 2)
    # charge returned to the driver is not a saving
    assert sweep.energy_fj(record | {"q_input": 5e-15}, 1.8) == pytest.approx(1.8 * 20 / 2)


def test_leakage_is_taken_off():
    record = {"q_supply": -20e-15, "i_high": -1e-9, "i_low": -1e-9, "q_input": 0.0}
    assert sweep.energy_fj(record, 1.8) == pytest.approx(1.8 * (20e-15 - 2e-9 * 5e-9) / 2 * 1e15)


def test_garbled_record_fails():
    with pytest.raises(SpiceError, match="unreadable value"):
        marked("@@ long=0.5 rise=failed\n")


def test_schematic_without_the_cell_fails():
    with pytest.raises(SpiceError, match="no .subckt"):
        sweep.parametrised(".subckt other A X\n.ends\n")


def test_parametrised_schematic_keeps_short_gates():
    text = (sweep.ROOT / "cells" / "spice" / f"{sweep.CELL}.spice").read_text()
    body = sweep.parametrised(text)
    assert body.count("l={long}") == 4 and body.count("l=0.15") == 4
    assert body.count("w={wp_bottom}") == 2 and body.count("w={wp_top}") == 2 and body.count("w={wn_top}") == 2


def test_layout_decides_what_fits():
    assert sweep.fits(sweep.Point(0.5, 0.79, 0.55, 0.5))
    assert not sweep.fits(sweep.Point(0.7, 0.79, 0.55, 0.5))  # past the cell's side
    assert not sweep.fits(sweep.Point(0.5, 0.85, 0.55, 0.5))  # p diffusion too near the poly contacts


def test_energy_of_a_bare_capacitor_matches_hand_calculation(tmp_path):
    """C V squared from VPWR on the rising edge and nothing on the falling one: C V^2 / 2 per transition."""
    models = tmp_path / "empty.lib"
    models.write_text("* no devices\n.lib tt\n.endl tt\n")
    point = sweep.Point(0.5, 0.79, 0.55, 0.5)
    output = run(sweep.deck(SWITCH, [point], "tt", models, name="switch", load_ff=5.0), tmp_path / "run")
    record = marked(output)[0]
    energy = sweep.energy_fj(record, 1.8)
    print(f"bare 5 fF load: {energy:.3f} fJ per transition, hand calculation 8.100 fJ")
    assert energy == pytest.approx(0.5 * 5e-15 * 1.8**2 * 1e15, rel=0.02)
    # 50 % delay of the RC step is R C ln 2 and its 20 % to 80 % slew R C ln 4, on both edges
    tau = 10e3 * 5e-15
    print(f"bare 5 fF load: rise {record['rise'] * 1e12:.2f} ps, fall {record['fall'] * 1e12:.2f} ps, hand calculation "
          f"{tau * 0.6931 * 1e12:.2f} ps")
    for edge in ("rise", "fall"):
        assert record[edge] == pytest.approx(tau * 0.6931, rel=0.03)
        assert record[f"slew_{edge}"] == pytest.approx(tau * 1.3863, rel=0.03)
