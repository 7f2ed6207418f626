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

The Verilog model and the schematic were run through the same stimulus: a reset, a handover each way, the held-select case, and a clock that stops low and one that stops high, each followed by a recovery through RESET_B. The stopped clocks were run on the schematic at tt only. The clocks had periods of 10 and 7 ns, with 50 ps edges and 5 fF on X for the schematic. In every run the schematic gave the same sequence of X edges as the model, each later by the delay below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Source
   * - Shortest pulse of X, handover each way (ns)
     - 3.450
     - 3.429
     - schematic
   * - Shortest pulse of X, held-select case (ns)
     - 3.489
     - 3.484
     - schematic
   * - A0 or A1 to X at 50 % (ns)
     - 0.20 to 0.26
     - 0.29 to 0.39
     - schematic

The shorter input half period in these runs is 3.5 ns. The Liberty file, its arcs and the mux's glitch and energy rows of the specification are not built yet, and stand in ``signoff/pending``.

Layout
------

The layout will be described here, with its figures, once it is drawn.
