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
