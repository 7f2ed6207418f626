Clock mux
=========

``mesa_clk__mux2_1`` passes one of two unrelated clocks, A0 or A1, to X, and you choose which with S. You can change S at any time. The mux hands X from one clock to the other without a short pulse, and X is low between the last pulse of the old clock and the first pulse of the new one.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
     - Function
   * - A0
     - input
     - clock
     - Clock passed to X while S selects side 0
   * - A1
     - input
     - clock
     - Clock passed to X while S selects side 1
   * - S
     - input
     - signal
     - Select, asynchronous to both clocks: 0 for A0, 1 for A1
   * - RESET_B
     - input
     - signal
     - Asynchronous reset, active low, which holds X low, and which is needed once after power-up
   * - X
     - output
     - signal
     - The selected clock
   * - VPWR, VGND, VPB, VNB
     - inout
     - power, ground
     - The template's rails and wells

Circuit
-------

Each side has a two-stage synchroniser, clocked on the falling edge of its own clock, which sets that side's enable (en0 or en1). The output is

  X = A0 · en0 + A1 · en1

drawn as one OAI22 of the inverted clocks and the inverted enables. An enable changes just after a falling edge of its own clock, while that clock is low, so every pulse on X is a whole pulse of A0 or of A1.

The synchronisers do not read S directly. They read a held copy, hs, which a latch takes from S while RESET_B is low or once the last handover has finished (the side that hs names has its enable high). A side asks for its clock only while hs names it and the other side's enable is low, so the two enables are never high together.

RESET_B does not clear the synchronisers directly either. Their reset is ready, which falls with RESET_B and, after RESET_B rises, rises only once the latch has closed and hs and hsb stand more than a threshold apart. Two pairs of series nfets pull readyb low: one through gb (the latch closed) and an hs gate to hsb, the other through gb and an hsb gate to hs, so neither conducts while the latch is undecided. ready then holds itself through an nfet pair gated by ready and RESET_B. An S that changes while RESET_B rises, or a latch that is slow to decide, therefore keeps both synchronisers cleared until hs has settled, and only the side that hs names can ask for its clock.

Handover
--------

A switch from A0 to A1 runs as follows. The switch back is the same with the sides exchanged.

.. list-table::
   :header-rows: 1

   * - Step
     - Event
     - What changes
     - X
   * - 1
     - S rises
     - hs takes the 1 at once, because en0 is high, and the latch closes
     - follows A0
   * - 2
     - First falling edge of A0
     - Side 0's first stage drops its request
     - follows A0
   * - 3
     - Second falling edge of A0
     - en0 falls
     - low after this A0 pulse
   * - 4
     - First falling edge of A1 after step 3
     - Side 1's first stage takes its request
     - low
   * - 5
     - Second falling edge of A1 after step 3
     - en1 rises, and the latch opens to take S again
     - low
   * - 6
     - Next rising edge of A1
     -
     - follows A1

A handover therefore takes two falling edges of the old clock and then two of the new one, which is at most about two periods of the old clock and two and a half of the new one from the change of S to the first pulse of the new clock. The mux acts on the level that S has when the running handover finishes, so a pulse on S that ends before then has no effect.

Reset
-----

Hold RESET_B low at power-up. Until the first reset the synchronisers can start with both enables high, and X then passes both clocks at once.

RESET_B low clears both synchronisers at once through ready, so both enables fall and X goes low without waiting for a clock. While RESET_B is low, hs follows S. After RESET_B rises, the latch closes and ready rises once hs has settled. X then follows the clock that S selected, from its first rising edge after two of its falling edges after ready has risen. A falling edge that comes before ready is not counted. The Liberty's recovery of RESET_B against A0 and A1 gives how long before a falling edge RESET_B must rise for that edge to count. At the table centre of the Liberty of commit ``317d1a7`` that is 0.462 ns against A0 and 0.485 ns against A1 at tt (0.880 and 0.931 ns at ss). RESET_B falling takes X low in 0.904 ns at tt (1.474 ns at ss) with a handover pending, the slower case, since RESET_B then has to open the held select before ready can fall.

Held select
-----------

The held select keeps a select that returns during a handover from reaching the synchronisers. Without it, both sides could ask for their clocks at once. Take A0 with a 7 ns period and A1 with 10 ns, just after a reset with S = 1. A1 falls at 0 ns and side 1's first stage takes its request. S returns to 0 at 0.3 ns and A0 falls at 0.7 and 7.7 ns. If S reached the synchronisers directly, side 0 would see en1 still low and would be enabled at 7.7 ns, side 1 would be enabled at 10 ns, and X would show a 0.3 ns low pulse between A0's fall at 14.7 ns and A1's rise at 15 ns. With the held select, hs stays 1 until en1 rises at 10 ns and only then takes the 0. X gives two pulses of A1 and is then handed back to A0 with no short pulse.

Stopped clocks
--------------

A handover needs falling edges of the old clock to clear its enable. If the selected clock stops, the mux can't switch away from it. X stays at the level at which that clock stopped, and no change of S moves it. The same holds when the clock that S selects at the release of RESET_B is not running. To recover, pulse RESET_B low with S set to the running clock's side. X then follows that clock after two of its falling edges.

Verification
------------

The Verilog model and the schematic are run through the same stimulus by ``tests/test_mux_model.py`` and ``tests/test_mux_function.py``: a reset, a handover each way, the held-select case, and a clock that stops low and one that stops high, each followed by a recovery through RESET_B. The stopped clocks run on the schematic at tt only. The clocks have periods of 10 and 7 ns, with 50 ps edges and 5 fF on X for the schematic. In every run the schematic gives the same sequence of X edges as the model, each a little later.

.. list-table:: Shortest pulse of X on the schematic, from ``pytest -s tests/test_mux_function.py`` on 2026-12-21, on the tree of commit ``317d1a7``
   :header-rows: 1

   * - Run
     - tt (ns)
     - ss (ns)
   * - Handover each way
     - 3.457
     - 3.453
   * - Held-select case
     - 3.494
     - 3.492

The shorter input half period in these runs is 3.5 ns.

The ``glitch`` bench (``benches/glitch.sp``, written by ``benches/glitch_program.py``) runs the extracted layout in two instances. In the first, A0 has a 7.3 ns period and A1 10 ns, and S is switched once at each of 16 fixed phases of A0 and reversed at each stage of a handover. The second runs the held-select case above. ``benches/glitch_pulses.py`` prints the shortest high or low pulse of X over the shorter input half period, from both instances. From the glitch row of ``signoff run signoff/mesa_clk.toml`` on the tree of commit ``317d1a7``, on 2026-12-21:

.. list-table::
   :header-rows: 1

   * - Corner
     - Ratio
     - Shortest pulse, held-select instance
     - Shortest pulse, switching instance
   * - tt
     - 0.98479
     - 3.447 ns low, of A0 after the handover (0.98479 of 3.5 ns)
     - 3.628 ns high, after the phase switch 7 of 16 (0.99409 of 3.65 ns)
   * - ss
     - 0.96541
     - 3.379 ns low, of A0 after the handover (0.96541 of 3.5 ns)
     - 3.594 ns low, after the reversal at handover step 2 (0.98472 of 3.65 ns)

The specification asks for at least 0.9. In the held-select instance on the extracted layout, X gives no pulse shorter than those above: 10 pulses in all, at both corners, with no 0.3 ns pulse.

``tests/test_mux_reset_select.py`` runs S changing at the release of RESET_B on the extracted mux at tt and ss, with the clock block's drive and load: A0 and A1 through ``sky130_fd_sc_hd__buf_2``, S and RESET_B through ``sky130_fd_sc_hd__buf_1``, and X loaded by ``mesa_clk__div2_1``, ``mesa_clk__delay_1`` and 5 fF. RESET_B rises at 20 ns, A0 (10 ns period) falls 65 ps and A1 (7.88 ns) 657 ps after it, and S rises at 25 offsets from 300 ps before to 300 ps after it, all times at the buffer inputs. Each offset has its own mux, and one ngspice run a corner goes to 100 ns. The test fails if, after the release, the shortest pulse of X is under 0.9 of A1's 3.94 ns half period, a high pulse of X is over 1.1 of A0's 5 ns high time, en0b and en1b are ever both below 0.9 VDD, or X shows fewer than three whole high pulses. From ``pytest -s tests/test_mux_reset_select.py`` on 2026-12-21, on the tree of commit ``317d1a7``, where each ngspice run took about 620 s on 8 cores:

.. list-table::
   :header-rows: 1

   * - Corner
     - S that the latch takes
     - X after the release
     - Shortest pulse, longest high pulse
     - Both enables on
   * - tt
     - rising 50 ps or more before RESET_B
     - A1 from 33.0 ns
     - 3.884 ns (0.9858), 3.904 ns (0.7809)
     - never
   * - tt
     - rising 25 ps before RESET_B or later
     - A0 from 45.5 ns, then A1 from 80.2 ns after a handover
     - 3.891 ns (0.9876), 5.021 ns (1.0043)
     - never
   * - ss
     - rising 75 ps or more before RESET_B
     - A1 from 41.1 ns
     - 3.902 ns (0.9904), 3.919 ns (0.7838)
     - never
   * - ss
     - rising 50 ps before RESET_B or later
     - A0 from 45.7 ns, then A1 from 80.5 ns after a handover
     - 3.906 ns (0.9914), 5.075 ns (1.0151)
     - never

Times are X's rising edges at VDD/2. At both corners A0's fall 65 ps after the release comes before ready has risen and is not counted, and at ss A1's fall 657 ps after it is not counted either. Each such edge puts the start of X back by one period of its clock.

The ``stopped_clock`` bench (``benches/stopped_clock.sp``) runs on the extracted layout at tt from ``tests/test_mux_stopped_clock.py``. A1 stays still while A0 runs, S goes from 0 to 1 and back, and RESET_B is pulsed. The test fails unless X follows A0 within two falling edges of A0 after the release. A second instance starts with the held select set by ``.ic`` to side 1, the side opposite S.

The mux's energy row is not built yet, and stands in ``signoff/pending``.

Layout
------

The cell is 64 columns wide, 29.44 by 5.44 um or 160.15 um². That is 1.333 of the kit's reference circuit of four ``dfrtn_1``, a ``nor2_1``, an ``and2b_1`` and an ``a22o_1`` (120.12 um²). The goal ``mux2_1_area_ratio`` asks for at most 0.6, so it stays open in ``signoff/pending``. The four flip-flops alone take 4 × 4.435 um of width, or 96.5 um². That is about as much as the four ``dfrtn_1`` of the reference, so the goal's 28 columns can't hold this circuit. The sign-off's DRC places the cell between two tap cells, and 64 columns is as wide as it can be: signoff's DRC of a 66-column draft of this layout, and of the earlier layout widened to 65 columns, reported LU.2 and LU.3 for diffusion in the middle of the select logic, more than 15 um from both taps. The schematic has 159 transistors. ``signoff run signoff/mesa_clk.toml`` on the tree of commit ``317d1a7`` passed drc, lvs, lef, abutment, original, pex and rebuilt among its 13 passing checks, and gave ``wiring_fF`` of 79.13 fF, the extracted capacitance of the cell's wiring.

``src/mesa_clk/layout/mux2.py`` draws the cell, and ``src/mesa_clk/layout/select.py`` the select logic. Each flip-flop is the divider's, drawn by ``flop()`` in ``src/mesa_clk/layout/flop.py``, the function that also draws ``mesa_clk__div2_1``. From left to right:

- Side 0: stage 1 mirrored, with its reset end at the cell's edge, a 0.5 um routing gap, and stage 2.
- The select logic, 10.70 um wide. Its bottom half holds the enable gate and, on one diffusion, the nfets that set ready, the hs inverter and the latch that keeps hs, with S's gate contact on an li1 track (the audit's ``GRID.PIN_TRACK``). Its top half holds the two NANDs that request each side, over the enable gate and sharing its whole-height gates of hsb, en1b, en0b and hs, RESET_B's second gate contact between them, ready's hold and inverter, and the output OAI22.
- Side 1, the mirror of side 0.

Where the divider has its output inverter, each stage holds one of its side's two clock inverters, which drive the inverted clock in parallel. A0 and A1 are li1 pins on stage 1's inverter gates, and the two gates of each side are joined in poly. Over each side's flip-flops, a met1 channel carries the request at 1.89 um, ready at 2.195 um and the inverted clock at 4.93 um. The inverted clock also runs at 1.19 um to both clocked inverters. No met2 is used.

``tests/test_mux_layout.py`` checks the pins and access. A0 and A1 each have two met1 tracks, at 3.91 and 4.25 um, where a router can land an mcon centred on the pin with 0.14 um of clearance. S and RESET_B have one each, at 1.53 um, and X has two, at 4.25 and 4.59 um. Each piece of every li1 pin is crossed by an li1 track: stubs carry the second gate contact of each clock over the next track.
