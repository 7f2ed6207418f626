Studies
=======

Delay cell sweep
----------------

``mesa_clk__delay_1`` is four inverters in four columns of the double-height template. Stages 1 and 2 sit in the bottom half, stage 2 long-channel. Stages 3 and 4 sit in the top half, stage 3 long-channel, and stage 2's output crosses to stage 3's gate in li1 and poly under the VPWR rail. The long stages set the delay, and the short output stage keeps the output slew low.

The sweep runs on the schematic at both corners, with a 50 ps input slew (20 % to 80 %) and a 5 fF load. It varies the long channel length, the pfet widths of each half and the nfet width of the top half. Stages 1 and 2 keep the least nfet width of 0.42 um. Each point is first drawn by the cell's own generator, and a point that the four columns can't hold is left out. The schematic is given the layout's diffusion areas and the wiring capacitance of each net from ``signoff extract`` of the first layout, so that its delays land near those of the extracted netlist.

Energy per transition is the mean over one rising and one falling output transition. It counts the charge drawn from VPWR less leakage, and adds the input's charge on its rising edge, times VDD, so that load moved onto the input pin is not counted as a saving. A test checks this measurement on an ideal switch with a bare 5 fF load against the hand calculation of C V squared over 2 (8.1 fJ), and its delay and slew against R C ln 2 and R C ln 4.

A point is in the window when both delays lie within the specification's 0.45 to 0.60 ns at tt, the output slew is at most 150 ps at tt and 300 ps at ss, and the output settles at ss. You can repeat the sweep with ``make sweep``, which writes the table below.

.. include:: delay_sweep.rst

The cell takes L = 0.5 um, Wp = 0.79 um in stages 1 and 2, Wp = 0.55 um and Wn = 0.5 um in stages 3 and 4. Of the points in the window it is the one whose rising and falling delays differ by less than the 20 ps of the specification's balance row and that draws the least energy. The other points in the window differ by 21.8 ps or more.

The ss models reject an hvt pfet of W = 0.42 um with L from 0.5 to 0.6 um (a BSIM4 parameter check fails), so the sweep starts the pfets at 0.55 um.

``signoff sim signoff/mesa_clk.toml delay`` on the extracted layout gives a rising delay of 0.497 ns, a falling delay of 0.481 ns and 16.3 ps between them, each about 2.5 % above the sweep's 0.485 ns, 0.469 ns and 15.3 ps.

The full sizing study for least energy, over every cell and under each cell's own constraints, is not built yet.

Divide-by-2 sweep
-----------------

``mesa_clk__div2_1`` is a static master-slave flip-flop of clocked inverters, clocked by CLK and by clkb from one clock inverter. Each latch has a NAND with RESET_B, and an output inverter drives Q from the slave's node s2. D is the slave's node s1, so Q toggles on every rising CLK edge, and RESET_B low clears Q at once.

The sweep runs on the schematic at tt (1.8 V, 25 C) and ss (1.6 V, 100 C). CLK is a 100 MHz clock with 50 % duty and a 50 ps slew (20 % to 80 %), Q drives 5 fF, and RESET_B is held low for the first 1 ns. The six widths below are swept, which gives 192 combinations. Every other device keeps W = 0.42 um, and every device has L = 0.15 um.

.. list-table:: Swept widths
   :header-rows: 1

   * - Size
     - Devices
     - W (um)
   * - wn_clk
     - Clock inverter nfet (XMN1)
     - 0.42, 0.55, 0.64
   * - wp_clk
     - Clock inverter pfet (XMP1)
     - 0.42, 0.55
   * - wp_ti3
     - Slave input pfets (XMP8 and XMP9), both at once
     - 0.42, 0.49
   * - wn_nand
     - RESET_B nfet of the slave NAND (XMN10), on the output side of its stack
     - 0.42, 0.55
   * - wn_out
     - Output inverter nfet (XMN14)
     - 0.42, 0.52
   * - wp_out
     - Output inverter pfet (XMP14)
     - 0.55, 0.64, 0.84, 1.0

Each combination is first drawn by the cell's own layout generator, which takes the size names above, and a combination that the nine columns can't hold is left out without being simulated. The generator checks only the spacings that these widths move, so a combination it draws is not thereby DRC clean. ``signoff run`` has checked DRC and LVS of the chosen widths, and once of a wider set (clock inverter nfet 0.64 um, slave input pfets 0.49 um, output nfet 0.52 um and output pfet 0.79 um). In the run below the generator refused a clock inverter pfet or a slave NAND reset nfet wider than 0.42 um, and the output pfets of 0.84 and 1.0 um, which would leave the n-well band. So 24 of the 192 combinations were simulated.

All points of one corner run in one ngspice process, which changes the widths with ``alterparam``. The tt and ss processes run side by side, each on one thread.

Parasitics
~~~~~~~~~~

The wiring capacitance of each net is taken from ``signoff extract`` of the first layout, which was drawn with every width at 0.42 um and the output pfet at 0.55 um. Each figure is the net's capacitance to every other node, summed, and is placed in the schematic as one capacitor to VGND. Coupling between two signal nets is therefore counted on both of them, so the figures are upper estimates. Nodes inside a series stack have less than 0.03 fF each in the extracted netlist and get none.

.. list-table:: Wiring capacitance from the first layout
   :header-rows: 1

   * - Net
     - C (fF)
   * - clkb
     - 2.11
   * - s1
     - 1.59
   * - CLK
     - 1.55
   * - s2
     - 1.38
   * - m2
     - 1.35
   * - m1
     - 0.92
   * - RESET_B
     - 0.76
   * - Q
     - 0.26

Diffusion is still estimated. Each device gets the areas and perimeters of a drain 0.265 um long and a source 0.14 um long, as the delay cell's layout draws them.

``signoff sim signoff/mesa_clk.toml duty``, run on 2026-12-20 on the extracted first layout, gives a duty of 48.75 % at tt and 47.84 % at ss. At the same widths the schematic with the earlier wiring estimates (1.0 fF on clkb and s1, 0.5 fF on m1, m2 and s2) gave 48.85 % and 48.05 %, and the calibrated schematic gives 48.82 % and 47.97 %. The schematic therefore still reads a little high, by 0.07 % at tt and 0.13 % at ss.

Measurement
~~~~~~~~~~~

CLK has eight rising edges after reset, or four output periods. Q divides correctly when it lies within 10 % of VDD of the expected level 0.5 ns before each rising edge and 9.5 ns after the last one (low after reset, then high and low in turn), and when it crosses VDD/2 exactly four times in each direction.

CLK-to-Q is measured from CLK at 50 % to Q at 50 %, rising at the fifth CLK edge and falling at the sixth. Slew is the larger of Q's rising and falling 20 % to 80 % times on those edges. Duty is the time Q is high over the output period, both at the 50 % crossings.

Energy per output transition is taken over output periods 3 and 4, from 2.5 ns before the fifth rising edge to 2.5 ns before the ninth, which holds four output transitions. It is the charge drawn from VPWR less the leakage over the same 40 ns, plus the charge that CLK delivers into the cell over each high-going half (from the start of its rising ramp to the start of its falling ramp), times VDD, divided by four. Charge returned to the CLK source is not counted as a saving. Leakage is the mean VPWR current over the last 2 ns of the four half periods after the third and fourth rising edges, which hold Q high and Q low, each with CLK high and with CLK low.

A test runs the same measurement on an ideal divider (10 kohm switches to VPWR and VGND, flipped at each rising CLK edge) with a bare 5 fF load. Rising plus falling energy must equal C V squared (16.2 fJ) within 2 %, and the delays and slew must match R C ln 2 and R C ln 4.

Choice
~~~~~~

A point is kept when it meets every rule below, and the kept point with the least energy at tt is chosen.

.. list-table:: Rules for a kept point
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Q divides correctly
     - required
     - required
   * - Output slew
     - at most 150 ps
     - at most 300 ps
   * - Duty
     - 48.5 % to 51.5 %
     - 48.5 % to 51.5 %

The duty limits of the cell are 48 % to 52 %. The sweep keeps 0.5 % inside them because the schematic with lumped wiring read 0.1 % to 0.2 % above the extracted layout in the comparison above. In the table, a point outside 48 % to 52 % is marked with a duty fault, and a point inside the limits but outside the margin with a duty margin fault.

At the chosen widths only, the sweep also runs the same flip-flop clocked through a two-inverter buffer (CLK to clkb to clkp, the clocked inverters on clkb and clkp instead of CLK and clkb). The second inverter copies the first one's widths, and clkp gets 1.0 fF of wiring.

Results
~~~~~~~

You can repeat the sweep with ``python -m mesa_clk.studies.div2_sweep``, which writes the tables below. The figures here are from its run on 2026-12-20 in a working tree at commit ``efafd09``, which took 46 s with both corners running at once on an 8-core machine.

.. include:: div2_sweep.rst

The cell takes 0.49 um for the slave input pfets XMP8 and XMP9 and 0.64 um for the output pfet. The clock inverter, the slave NAND's reset nfet and the output nfet keep 0.42 um. The widths set in the schematic are these.

.. list-table:: Chosen widths
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Energy per output transition (fJ)
     - 72.48
     - 57.48
   * - CLK-to-Q, Q rising (ps)
     - 468.1
     - 773.4
   * - CLK-to-Q, Q falling (ps)
     - 284.3
     - 488.2
   * - Output slew (ps)
     - 103
     - 153
   * - Duty (%)
     - 49.08
     - 48.57

Q rises through the slave's two series pfets once clkb has fallen, and falls through the slave's clocked nfet, which CLK drives directly, so Q rises later than it falls and the duty is below 50 %. The duty at ss is set mainly by the slave input pfets. Every kept point has them at 0.49 um, and with them at 0.42 um no point reaches 48.5 % at ss. The chosen point is 0.07 % inside the margin at ss.

On the layout drawn with these widths, ``signoff sim signoff/mesa_clk.toml duty`` (run on 2026-12-20 at commit ``7cf61ba``) gives a duty of 49.03 % at tt and 48.49 % at ss on the extracted netlist, so the schematic read 0.05 % and 0.08 % high.

Energy is about 15 fJ higher than with the earlier wiring estimates at the same widths (71.80 fJ against 56.32 fJ at tt), mostly because CLK and clkb, which switch every input period, now carry 3.66 fF of wiring instead of 1.0 fF. The widths change it by less than 4 % over the points simulated.

With the two-inverter buffer the chosen widths draw 81.67 fJ at tt, 13 % more than with one inverter, and Q falls 440.1 ps after CLK instead of 284.3 ps, because the slave's clocked nfet then waits for clkp. The cell therefore keeps one clock inverter.

The layout at the chosen widths has not been extracted or simulated yet. The sweep was not run at other corners, other loads or other clock frequencies, and the two-inverter buffer was run at the chosen widths only.
