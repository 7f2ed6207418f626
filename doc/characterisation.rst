Characterisation
================

``make lib`` characterises every cell of mesa_clk at both corners of the specification and writes one Liberty file per corner. It simulates the netlists that ``signoff extract`` writes, with the kit's combined device models, so the Liberty and the sign-off's own simulations see the same parasitics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - Supply
     - Temperature
     - Liberty file
   * - tt
     - tt, typical resistors and capacitors
     - 1.80 V
     - 25 C
     - ``build/lib/tt/mesa_clk__tt_025C_1v80.lib``
   * - ss
     - ss, high resistors and capacitors
     - 1.60 V
     - 100 C
     - ``build/lib/ss/mesa_clk__ss_100C_1v60.lib``

Copies of both files are committed in ``cells/lib/``, and the sign-off's ``rebuilt`` check compares them with the files just built. ``make specify`` writes the ``specify`` blocks of the Verilog models from the tt file, at each table's centre.

How it runs
-----------

The characteriser (``src/mesa_clk/characterise/``) splits each cell's work into parts. Each part is one ngspice process in pipe mode, with its own folder under ``build/char/CORNER/CELL/PART``, one thread and a fixed seed. The process reads the models once and then runs every transient of its part, changing the input waveforms and the load with ``alter`` between runs. Each transient starts from a stored state given by ``.ic`` on the cell's storage nodes, which ``alterparam`` and ``reset`` change between runs, so most runs need no lead-in of clock edges. The divider's pulse-width runs that start just after a reset or a toggle make it with a release of RESET_B or two clock edges before the pulse. A process pool sized to the cores that ``make lib`` may use runs the parts, the mux's first.

The largest time step is 10 ps, halved while any input edge is faster than 35 ps and doubled at the two heaviest loads, whose output edges last hundreds of picoseconds. At the fastest slew and lightest load of the delay cell, 10 ps moved the delay by 1.09 ps against a 1 ps step and 5 ps by 0.32 ps, which is why the step is halved there (``tests/test_characterise_run.py`` holds it to 1 ps). At the table centre of the mux, whose edges are faster than those where it is used, 20 ps moved no delay by more than 0.7 ps and no slew by more than 1.7 ps against a 1 ps step. Constraint and pulse-width searches use a 20 ps step, against the 5 % push-out of delays of 370 ps and more that they resolve.

Definitions
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - Delay
     - From the input's 50 % crossing to the output's 50 % crossing
   * - Slew
     - 20 % to 80 % of the swing, with ``slew_derate_from_library`` 1
   * - Input edge
     - A straight ramp that lasts the slew divided by 0.6 from rail to rail, centred on its 50 % time. The Liberty header states it as the driver waveform ``ramp``.
   * - Delay and slew tables
     - Five input slews (0.01, 0.035, 0.1225, 0.43 and 1.5 ns) by five loads (0.5, 2.0, 8.8, 25 and 60 fF), so that the centre is the hd drive-1 centre of 0.1225 ns and 8.8 fF. The last load is each output's ``max_capacitance``. The kit's drive-1 tables go on to 166 fF, but the mux's X already rises in about 1.7 ns at 60 fF at tt, past the library's 1.5 ns slew limit.
   * - Side states
     - An arc of the mux holds the slower of its side states at every point: A1 low and high for A0 to X, A0 low and high for A1 to X, and a clear through either side for RESET_B to X, each with a handover pending, where RESET_B has to open the held select before ready, the synchronisers' reset, can fall
   * - Setup, recovery
     - The data edge is moved towards the clock edge until the delay of the stage that takes it is 5 % above its nominal value, measured with the data long settled (Section 3.3.2 of "Design enablement for near/sub-threshold operation and voltage stacking"). For the divider that stage is Q; for the mux it is the first synchroniser stage (``q01`` or ``q11``), because X does not show a new request until two falling edges later.
   * - Hold, removal
     - The data edge after the clock edge is moved towards it until the stage that must keep its value moves by a tenth of the swing
   * - Constraint tables
     - Three by three, the clock's slew by the data's, at 0.01, 0.5 and 1.5 ns, with 8.8 fF on the output
   * - Minimum pulse width
     - The shortest pulse after which the cell's output (the divider's Q, the mux's X for RESET_B) moves with at most 5 % push-out and ends at its rail, no shorter than the pulse's own edges. The divider's CLK pulses are searched from five starts, Q low and Q high long held, Q low just after a reset, and Q low and Q high just after a toggle, and its RESET_B pulse from the two with Q high; the longest is written. The last edges leave charge between series transistors that a long hold lets leak away, and it changes the shortest pulse. For a clock of the mux it is the pulse whose falling edge enables its side, judged on the enable (``en0b`` or ``en1b``), which X needs and which settles after the first stage.
   * - Minimum period
     - The shortest CLK period, 50 % duty, at 0.1225 ns slew and 8.8 fF, at which Q comes within a tenth of the swing of each rail in every one of eight cycles, before the next edge can move it
   * - Internal energy
     - Energy from VPWR and VPB over the event, less leakage over the same time, and less the load's CV² on a rising output. An input pin's own energy is taken from edges that move no output.
   * - Pin capacitance
     - The charge that the input source delivers over its edge, over the swing, at the centre slew and the lightest load
   * - Leakage
     - Power from VPWR and VPB at the end of a 200 ns run in 1 ns steps with Gear integration and the inputs held, in each state listed in the Liberty

Each search is a bracketed secant search (ITP steps, which never take more steps than bisection) capped at eight steps inside its bracket. Its resolution is 8 ps at tt and 16 ps at ss, or 1 % of the edges' ramps where that is more, and it may end early once the working end lies within half of its limit (a push-out between 2.5 and 5 %, say). It returns the end of the bracket at which the cell was seen to work. A point of a constraint table with neighbours along both axes starts from their sum less their corner, with a bracket of 5 % or 25 ps either side, because the two slews move these constraints almost additively. Other points start from one neighbour's value with 15 % or 60 ps either side, widened by a third of the change in the ramps, and a pulse width starts from the one at the previous slew. Where that bracket misses, the search goes on from its nearer end to the edge of the wide bracket. The wide bracket reaches 0.2 ns (0.4 ns at ss) on one side of the clock edge and twice the nominal delay of the stage that takes the data (three times for the mux, whose S reaches a first stage through the held select, a request NAND and a wire across the cell), or 0.4 ns (0.8 ns at ss) if more, on the other, each widened by half the ramps. A setup or recovery lies mostly before the edge and a hold or removal mostly after it. A curve that never crosses its limit fails the run.

Models
------

``mesa_clk__div2_1`` is an ``ff`` group that toggles (``next_state : "IQ_N"``) with ``clear : "!RESET_B"``. ``mesa_clk__mux2_1`` is a ``statetable`` over the nodes ``q01``, ``en0b``, ``q11``, ``en1b`` and ``hs`` of its Verilog model, generated by ``src/mesa_clk/characterise/statetable.py``, with X as ``state_function : "(A0 & !en0b) | (A1 & !en1b)"``. The model's ready, the synchronisers' reset, is no node of the statetable: it equals RESET_B once RESET_B has risen and the latch has closed, which the model's latch does at once. The tap cell has its area and supply pins only.

Point budget
------------

The table gives the transients of each part at their caps: every search at its full eight steps, its two bracket ends and one more end where the neighbour's bracket misses, and a pulse search with its shortest and doubled longest pulse. The mux's constraint tables are three by three. At five by five they would be about 2,400 transients a corner with eight steps each, over 20 minutes in one process at the mux's cost of about one second a transient.

.. list-table::
   :header-rows: 1

   * - Cell
     - Part
     - Contents
     - Transients at the caps, each corner
   * - delay_1
     - tables
     - A to X, 25 points, two leakage states
     - 28
   * - div2_1
     - tables
     - CLK to Q and RESET_B to Q, 25 points, six leakage states
     - 32
   * - div2_1
     - reset
     - recovery and removal of RESET_B, 3 by 3 each
     - 201
   * - div2_1
     - pulses
     - high and low CLK from five starts, low RESET_B from two, 3 slews each; minimum period
     - 516
   * - mux2_1
     - tables
     - A0 and A1 to X and RESET_B to X, 25 points with two runs each, 16 leakage states
     - 67
   * - mux2_1
     - select
     - setup and hold of S against A0 and A1, 3 by 3 each
     - 402
   * - mux2_1
     - reset
     - recovery and removal of RESET_B against A0 and A1, 3 by 3 each
     - 402
   * - mux2_1
     - pulses
     - high and low A0 and A1, low RESET_B, 3 slews each
     - 210

That is 16 ngspice processes and at most 1,858 transients a corner. ``tests/test_characterise_run.py`` checks that the last ``make lib`` started exactly one process for each part of this plan, from the launch count that each part records in ``build/char/launches.json``.

Figures
-------

The Liberty files committed with ``1a9501f`` were written by ``make lib`` on the characteriser of that commit, which ran 1,775 transients in 16 processes. The table compares the table centres (0.1225 ns, 8.8 fF) with the kit's at the same slew and load, interpolated in its tables. The kit has no ``clkmux2_1`` in sky130_fd_sc_hd, so its ``mux2_1`` stands in for the mux.

.. list-table::
   :header-rows: 1

   * - Arc
     - tt, rise / fall (ps)
     - ss, rise / fall (ps)
   * - ``mesa_clk__div2_1`` CLK to Q
     - 542.8 / 332.5
     - 883.8 / 554.3
   * - ``sky130_fd_sc_hd__dfrbp_1`` CLK to Q
     - 418.8 / 469.9
     - 795.4 / 942.2
   * - ``mesa_clk__mux2_1`` A0 to X
     - 350.0 / 376.9
     - 523.1 / 596.9
   * - ``sky130_fd_sc_hd__mux2_1`` A0 to X
     - 181.9 / 346.5
     - 314.6 / 727.1

The minimum period of ``mesa_clk__div2_1`` is 0.558 ns at tt and 0.939 ns at ss. ``tests/test_min_period.py`` found the cell dividing at 1.05 times the tt figure and missing edges at 0.9 times it, with its own deck. Scratch runs of the same deck, which are not part of the test, put its limit between 0.546 and 0.548 ns, 2 % below the Liberty figure.

The minimum pulse widths of ``mesa_clk__div2_1`` at 0.01 ns slew from each start, from the same run of ``make lib``, are in the table; the Liberty holds the longest of each pulse. At 0.5 and 1.5 ns slew every start works at the pulse's own edges, 0.834 and 2.501 ns.

.. list-table::
   :header-rows: 1

   * - Pulse
     - Start
     - tt (ns)
     - ss (ns)
   * - high CLK
     - Q low long held, after a reset, after a toggle
     - 0.304, 0.304, 0.302
     - 0.530, 0.530, 0.530
   * - high CLK
     - Q high long held, after a toggle
     - 0.122, 0.122
     - 0.210, 0.210
   * - low CLK
     - Q low long held, after a reset, after a toggle
     - 0.210, 0.202, 0.210
     - 0.370, 0.370, 0.386
   * - low CLK
     - Q high long held, after a toggle
     - 0.354, 0.354
     - 0.594, 0.594
   * - low RESET_B
     - Q high long held, after a toggle
     - 0.170, 0.170
     - 0.279, 0.288

``tests/test_div2_pulse.py`` simulates each Liberty width at 0.01 ns slew again from the five starts, with decks of its own and a 2 ps step. On the Liberty of ``3be8ee7`` the push-out at that width was at most 4.6 % (ss, low pulse from Q high long held), and 0.9 of the width gave 11.0 to 15.5 % from Q high for the low pulse and 6.1 to 7.9 % from Q low for the high pulse.

The sign-off tool simulates the mux's delays, slews, capacitances, energies, leakage and the low pulses of its clocks again, but no input sequence shows it the select and reset constraints or the high clock pulses, because X does not change with them. ``tests/test_mux_constraints.py`` checks the setup, hold, recovery and removal against A0 at the first table point with decks of its own and a 2 ps step.
