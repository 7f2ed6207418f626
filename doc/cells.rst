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
     - Asynchronous reset, active low, which holds X low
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

RESET_B low clears both synchronisers at once, so both enables fall and X goes low without waiting for a clock. While RESET_B is low, hs follows S. After RESET_B rises, X follows the clock that S selected, from its first rising edge after two of its falling edges.

Held select
-----------

The held select keeps a select that returns during a handover from reaching the synchronisers. Without it, both sides could ask for their clocks at once. Take A0 with a 7 ns period and A1 with 10 ns, just after a reset with S = 1. A1 falls at 0 ns and side 1's first stage takes its request. S returns to 0 at 0.3 ns and A0 falls at 0.7 and 7.7 ns. If S reached the synchronisers directly, side 0 would see en1 still low and would be enabled at 7.7 ns, side 1 would be enabled at 10 ns, and X would show a 0.3 ns low pulse between A0's fall at 14.7 ns and A1's rise at 15 ns. With the held select, hs stays 1 until en1 rises at 10 ns and only then takes the 0. X gives two pulses of A1 and is then handed back to A0 with no short pulse.

Stopped clocks
--------------

A handover needs falling edges of the old clock to clear its enable. If the selected clock stops, the mux can't switch away from it. X stays at the level at which that clock stopped, and no change of S moves it. The same holds when the clock that S selects at the release of RESET_B is not running. To recover, pulse RESET_B low with S set to the running clock's side. X then follows that clock after two of its falling edges.

Verification
------------

The Verilog model and the schematic are run through the same stimulus by ``tests/test_mux_model.py`` and ``tests/test_mux_function.py``: a reset, a handover each way, the held-select case, and a clock that stops low and one that stops high, each followed by a recovery through RESET_B. The stopped clocks run on the schematic at tt only. The clocks have periods of 10 and 7 ns, with 50 ps edges and 5 fF on X for the schematic. In every run the schematic gives the same sequence of X edges as the model, each a little later.

.. list-table:: Shortest pulse of X on the schematic, from ``pytest -s tests/test_mux_function.py`` on 2026-12-20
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

The ``glitch`` bench (``benches/glitch.sp``, written by ``benches/glitch_program.py``) runs the extracted layout in two instances. In the first, A0 has a 7.3 ns period and A1 10 ns, and S is switched once at each of 16 fixed phases of A0 and reversed at each stage of a handover. The second runs the held-select case above. ``benches/glitch_pulses.py`` prints the shortest high or low pulse of X over the shorter input half period, from both instances. From ``signoff sim signoff/mesa_clk.toml glitch`` at commit ``01bc737``, on 2026-12-20:

.. list-table::
   :header-rows: 1

   * - Corner
     - Ratio
     - Shortest pulse, held-select instance
     - Shortest pulse, switching instance
   * - tt
     - 0.98708
     - 3.455 ns low, of A0 after the handover (0.98708 of 3.5 ns)
     - 3.633 ns high, after the phase switch 7 of 16 (0.99532 of 3.65 ns)
   * - ss
     - 0.96939
     - 3.393 ns low, of A0 after the handover (0.96939 of 3.5 ns)
     - 3.587 ns low, after the reversal at handover step 2 (0.98266 of 3.65 ns)

The specification asks for at least 0.9. In the held-select instance on the extracted layout, X gives no pulse shorter than those above: 10 pulses in all, at both corners, with no 0.3 ns pulse.

The ``stopped_clock`` bench (``benches/stopped_clock.sp``) runs on the extracted layout at tt from ``tests/test_mux_stopped_clock.py``. A1 stays still while A0 runs, S goes from 0 to 1 and back, and RESET_B is pulsed. The test fails unless X follows A0 within two falling edges of A0 after the release. A second instance starts with the held select set by ``.ic`` to side 1, the side opposite S.

Liberty, its arcs and the mux's energy row are not built yet, and stand in ``signoff/pending``.

Layout
------

The cell is 60 columns wide, 27.6 by 5.44 um or 150.14 um². That is 1.250 of the kit's reference circuit of four ``dfrtn_1``, a ``nor2_1``, an ``and2b_1`` and an ``a22o_1`` (120.12 um²). The goal ``mux2_1_area_ratio`` asks for at most 0.6, so it stays open in ``signoff/pending``. The four flip-flops alone take 4 × 4.435 um of width, or 96.5 um². That is about as much as the four ``dfrtn_1`` of the reference, so the goal's 28 columns can't hold this circuit. The 60th column moves the latch and side 1's NAND by 0.215 um, so that S's gate contact lies on an li1 track (the audit's ``GRID.PIN_TRACK``). The schematic has 150 transistors. ``signoff run signoff/mesa_clk.toml --only drc,lvs,lef,abutment,original,pex,rebuilt`` at commit ``01bc737`` passed all seven checks and gave ``wiring_fF`` of 71.51 fF, the extracted capacitance of the cell's wiring.

``src/mesa_clk/layout/mux2.py`` draws the cell, and ``src/mesa_clk/layout/select.py`` the select logic. Each flip-flop is the divider's, drawn by ``flop()`` in ``src/mesa_clk/layout/flop.py``, the function that also draws ``mesa_clk__div2_1``. From left to right:

- Side 0: stage 1 mirrored, with its reset end at the cell's edge, a 0.5 um routing gap, and stage 2.
- The select logic, 8.86 um wide. Its bottom half holds the enable gate, the latch that keeps hs, and its inverters. Its top half holds the two input NANDs, which request each side, and the output OAI22.
- Side 1, the mirror of side 0.

Where the divider has its output inverter, each stage holds one of its side's two clock inverters, which drive the inverted clock in parallel. A0 and A1 are li1 pins on stage 1's inverter gates, and the two gates of each side are joined in poly. Over each side's flip-flops, a met1 channel carries the request at 1.89 um, RESET_B at 2.195 um and the inverted clock at 4.93 um. The inverted clock also runs at 1.19 um to both clocked inverters. No met2 is used.

``tests/test_mux_layout.py`` checks the pins and access. A0 and A1 each have two met1 tracks, at 3.91 and 4.25 um, where a router can land an mcon centred on the pin with 0.14 um of clearance. S has one, at 1.53 um, and X has two, at 4.25 and 4.59 um. RESET_B has none, because its gate contact carries the cell's own RESET_B landing. Each piece of every li1 pin is crossed by an li1 track: stubs carry the second gate contact of each clock and stage 1's reset risers over the next track. That test is a listed miss (a strict xfail), and is left for the audit's pin access family.
