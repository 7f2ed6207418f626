"""Divide-by-2 schematic: toggling and the asynchronous reset at both corners"""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from mesa_clk.studies.spice import corner, models_path, run

ROOT = Path(__file__).resolve().parents[1]
CELL = "mesa_clk__div2_1"

# CLK rises at 1, 11, 21 ... ns and falls 5 ns later. RESET_B is released at 3 ns with CLK high, asserted at 37 ns
# with CLK low, held through the rising edge at 41 ns and released at 47 ns with CLK low.
RESET = "0 0 3n 0 3.05n {vdd} 37n {vdd} 37.05n 0 47n 0 47.05n {vdd}"
EXPECTED = [(2.9, 0), (10.9, 0), (15, 1), (25, 0), (35, 1), (37.5, 0), (44, 0), (50.9, 0), (55, 1), (65, 0)]


def deck(corner_name: str) -> str:
    where = corner(corner_name)
    probes = "\n".join(f".meas tran q{index} find v(q) at={time}n" for index, (time, _) in enumerate(EXPECTED))
    return f"""* divide-by-2 reset and toggle check
.lib {models_path()} {where.process}
.param vdd={where.vdd}
.temp {where.temp}
.include {ROOT / 'cells' / 'spice' / f'{CELL}.spice'}
vpwr vpwr 0 {{vdd}}
vclk clk 0 pulse(0 {{vdd}} 1n 83p 83p 4.917n 10n)
vreset reset_b 0 pwl({RESET})
x1 clk reset_b 0 0 vpwr vpwr q {CELL}
c1 q 0 5f
.tran 10p 70n
{probes}
.end
"""


def test_reset_and_toggle_on_the_schematic():
    def simulate(corner_name):
        print(f"div2 function: ngspice at {corner_name}", flush=True)
        return corner_name, run(deck(corner_name), ROOT / "build" / "test_div2_function" / corner_name)

    with ThreadPoolExecutor(2) as pool:
        outputs = dict(pool.map(simulate, ["tt", "ss"]))

    for corner_name, output in outputs.items():
        vdd = corner(corner_name).vdd
        for index, (time, level) in enumerate(EXPECTED):
            found = re.findall(rf"^q{index}\s*=\s*(\S+)", output, re.M)
            assert len(found) == 1, f"{corner_name}: probe q{index} at {time} ns printed {len(found)} times"
            value = float(found[0])
            print(f"{corner_name}: Q at {time} ns is {value:.3f} V, expected {'high' if level else 'low'}")
            assert (value > 0.9 * vdd) if level else (value < 0.1 * vdd), f"{corner_name}: Q at {time} ns"
