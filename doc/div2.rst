Divide-by-2 cell
================

``mesa_clk__div2_1`` divides CLK by two. Q toggles on every rising edge of CLK. RESET_B low clears Q at once and holds it low, and after RESET_B rises Q goes high on the next rising edge of CLK.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
     - Layer and access
   * - CLK
     - input
     - clock
     - li1, x 0.525 to 0.695 um; vias on its centre line at the met1 tracks y = 1.19 and 1.53 um
   * - RESET_B
     - input
     - signal
     - li1 on row 3 of the bottom half; a via at x 3.22 um on the met1 track y = 1.53 um
   * - Q
     - output
     - signal
     - li1 strap at the left edge of the top half, over the li1 track x = 0.23 um
   * - VPWR, VGND, VPB, VNB
     - inout
     - power, ground
     - the template's rails and wells

Circuit
-------

The cell is a static master-slave flip-flop of clocked inverters with one clock inverter, which makes clkb. Each latch holds its state through a clocked keeper, so the cell keeps Q with the clock stopped at either level. D is the slave's storage node s1, which carries Q's value in every state, so the master samples the inverse of the next output.

.. list-table::
   :header-rows: 1

   * - Stage
     - Input
     - Output
     - Open while
   * - Master input
     - s1
     - m1
     - CLK low
   * - Master NAND
     - m1, RESET_B
     - m2
     - always
   * - Master keeper
     - m2
     - m1
     - CLK high
   * - Slave input
     - m2
     - s1
     - CLK high
   * - Slave NAND
     - s1, RESET_B
     - s2
     - always
   * - Slave keeper
     - s2
     - s1
     - CLK low
   * - Output
     - s2
     - Q
     - always

RESET_B low forces m2 and s2 high. Q is then low, and s1 reads 0 through whichever slave inverter is open. The master NAND matters for a release while CLK is high: the master keeper holds the forced m2 until the next falling edge, so the slave passes no new value and Q stays low until the first rising edge after release.

The schematic in ``cells/spice/mesa_clk__div2_1.spice`` is written directly in SPICE with the kit's device names and is never taken from the layout. The clocked transistor of each clocked inverter sits next to its output, and each NAND has its RESET_B nfet next to its output. The sizes come from the schematic sweep in ``doc/studies.rst``.

Layout
------

The cell is nine columns wide (4.14 by 5.44 um, 22.52 um²), 0.783 of ``sky130_fd_sc_hd__dfrbp_1``'s 28.78 um². The master latch and the clock inverter sit in the bottom half, and the slave latch and the output inverter in the top half. Both halves share one column plan, so that four poly columns run through the middle under the VPWR rail. In the top half the diffusion of the 0.49 um slave input pfets reaches from c2 to 0.25 um past g5 (poly.7), and g6 keeps 0.075 um from its end (poly.4), so the top half's g6, c35, g7 and c4 sit 0.045 um right of the bottom half's:

.. list-table::
   :header-rows: 1

   * - Column
     - Bottom half
     - Top half
     - Through the middle
   * - g1
     - CLK, clock inverter
     - s2, output inverter
     - the clock inverter's gate turns to X in poly
   * - g2
     - s1, master input
     - s2, slave keeper input
     - no
   * - g3 (X)
     - nfet clkb, pfet CLK
     - nfet clkb, pfet CLK
     - CLK, joined to Y's nfets by a poly jog in each gap
   * - g4 (Y)
     - nfet CLK, pfet clkb
     - nfet CLK, pfet clkb
     - clkb
   * - g5
     - m2, master keeper input
     - m2, slave input
     - m2
   * - g6
     - m1, NAND input
     - s1, NAND input
     - no
   * - g7
     - RESET_B
     - RESET_B
     - RESET_B, turning 0.045 um right

The outputs of each latch's two clocked inverters share the diffusion contact between X and Y. In each gap the pfet part of X turns in poly to Y's nfet, so CLK reaches all four clocked nfets and pfets without a contact. clkb reaches X's nfets through contacts: in the bottom half from the clock inverter's drain by met1, and in the top half by a li1 lane that rises from Y's contact in the middle and a short met1 step over the s1 contact. s1 descends into the middle and runs in li1 to the master input's lane. m2 and s2 leave their NANDs in met1 over the p diffusion. The cell uses no met2, and its met1 other than the rails is in the LEF as obstruction.

``flop()`` in ``src/mesa_clk/layout/flop.py`` draws this flip-flop, and ``src/mesa_clk/layout/div2.py`` calls it once. ``mesa_clk__mux2_1`` calls it four times, as the two synchroniser stages of each side, with the data input on a pin and a met1 channel over it (``doc/cells.rst``). After the function was split out, the divider's GDS was compared with the one drawn before by an XOR in KLayout, which found no difference. ``flop()`` moves the top half's slave NAND only for slave input pfets wider than the 0.42 um p strip, so the mux's flip-flops, at 0.42 um, keep one column plan in both halves.

Figures
-------

The figures below are from ``signoff run signoff/mesa_clk.toml`` and ``signoff sim signoff/mesa_clk.toml duty`` on the extracted layout, run on 2026-12-24 at commit ``1a9501f``, and from the schematic sweep of 2026-12-20 (``make sweep-div2``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Source
   * - Area (um²)
     - 22.52
     -
     - lvs
   * - Wiring capacitance (fF)
     - 10.49
     -
     - pex
   * - Duty at 100 MHz (%)
     - 49.03
     - 48.49
     - duty bench, extracted
   * - Energy per output transition (fJ)
     - 72.48
     - 57.48
     - sweep, schematic with the first layout's wiring
   * - CLK to Q, rising and falling (ps)
     - 468 and 284
     - 773 and 488
     - sweep, schematic

The duty stays below 50 % because Q rises through the slave's two series pfets after clkb has fallen, while it falls through the slave's clocked nfet, which CLK drives directly. The slave input pfets are therefore 0.49 um, the widest that keeps the top gap's poly jog clear of their gate end.

The Liberty files, with the shortest dividing period, are described in ``doc/characterisation.rst``. The energy bench, and with it the energy against ``dfrbp_1``, is not built yet, and stands in ``signoff/pending`` as ``energy_div2_1``.

