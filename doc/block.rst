The clock block
===============

``mesa_clk_block`` proves the row cells in a real block: OpenROAD-flow-scripts places and routes every mesa_clk row cell among the kit's own cells on the sky130hd platform, and ``signoff run`` checks the routed GDS with DRC and LVS (its check ``routed``). ``make block`` runs the flow from ``block/`` into ``build/block/work`` and leaves ``build/block/6_final.odb`` and ``6_final.gds``, which are not committed. ``make test`` runs it before ``signoff run``.

Design
------

Two unrelated input clocks, ``clk0`` (100 MHz) and ``clk1`` (73 MHz), feed ``mesa_clk__mux2_1``, whose S and RESET_B come from the ports ``sel`` and ``rst_n``. The selected clock drives ``mesa_clk__div2_1`` and ``mesa_clk__delay_1``, and each derived clock drives a four-bit counter of kit flip-flops whose bits leave the block on ``count_div`` and ``count_dly`` (``block/mesa_clk_block.v``). The mesa_clk cells are instantiated by name. ``tests/test_block_design.py`` compares them with the cells of ``signoff/mesa_clk.toml``, so a new row cell can't be left out of the block. The library's tap cell is the one exception: the tap script places it.

The constraints (``block/constraint.sdc``) give both input clocks, the mux's output as the generated clock ``clk_sel`` that the divider, the delay cell and the counters see, and the divider's output as the generated clock ``clk_div``. The delayed clock is ``clk_sel`` seen through the delay cell, so its latency holds the cell's delay. Two choices follow from the tools:

* The block is timed with ``clk0`` selected. OpenROAD's clock tree synthesis takes one clock to a net, and refused a second generated clock added on the mux's output for ``clk1`` (CTS-0114), so ``clk1`` is timed up to the mux's A1 only. ``clk1`` is the slower clock.
* A generated clock on the delay cell's output would share the counter's flip-flops with ``clk_sel``. Stopping ``clk_sel`` at that pin dropped the cell's delay from the generated clock's latency in OpenSTA 3.1, so no such clock is defined.

S and RESET_B are false paths: the mux synchronises S on each clock's own falling edges, and the block has no reset synchroniser.

Flow configuration
------------------

``block/config.mk`` brings the cells in through ``ADDITIONAL_LEFS`` (the site LEF first, then the LEF of ``make lef``), ``ADDITIONAL_GDS`` (the GDS of ``make gds``), ``ADDITIONAL_LIBS`` (the tt Liberty of ``make lib``) and ``ADDITIONAL_SITES = mesa_clk_site``. Each setting that differs from the platform's default has its reason beside it. The core is 130 sites by 16 hd rows. The row count is even, so the flow's eight ``mesa_clk_site`` rows each start on an upright hd row, and every mesa_clk cell has its VGND on a row's VGND.

Taps
----

The library declares its tap cell and tap pitch once, in ``cells/tap.toml``: ``mesa_clk__tap_1`` at 28 um, from the kit's rules LU.2 and LU.3 at 15 um each. The audit's wells family will read the same file (not built yet, on the pending list). Taps sit on sites, so the placed pitch is the largest whole number of 0.46 um sites within 28 um: 60 sites, 27.6 um. In the plan's probe, taps 28 um apart failed detailed placement's site check (DPL-0006, DPL-0033); this work did not run that case.

The block's tap script (``block/tap.tcl`` over ``block/tap_lib.tcl``) replaces the platform's tap script. It places ``mesa_clk__tap_1`` in every ``mesa_clk_site`` row, which is a pair of hd rows. One tap serves the hd cells of both rows, because its n-tap sits in the shared n-well and its p-taps in both outer bands. In each free segment of a row:

* the first tap is within half a pitch (30 sites) of each row end and of each end that a placement blockage makes;
* a segment that ends at an instance placed before tapping has a tap against that instance, because the instance has diffusion of its own;
* taps are at most one pitch apart.

A missing or garbled tap file stops the script with a message that names the file and line. It never falls back on a default.

The mux is 64 columns wide, and taps one pitch apart leave a gap of 59 sites, so the placer could never put the mux in a tapped pair of rows. The block therefore fixes the mux in the middle pair of rows before tapping (``mesa_block::place_fixed`` in ``block/hooks.tcl``), and the tap script puts a tap against each of its sides. The mux's farthest diffusion is then at most 14.95 um from the centre of a tap contact: half the cell's 29.44 um, plus the 0.23 um from the tap cell's edge to its contact's centre. A mux of 59 columns or fewer would need no fixed place. The second design of the mux (48 columns, a later issue) would need none.

``tests/test_block_taps.py`` runs the tap script in OpenROAD on row pairs of its own: twelve widths from 1 to 300 sites, four pairs of which one is split by a blockage, and a pair with the mux fixed in it. For each case, the test measures every site against 15 um to the centre of the nearest tap contact of its own pair. That is the measure of the kit's Magic deck, which grows each 0.17 um tap contact by 14.915 um. The contact's place is read from the tap cell's own layout. The measurement has its own cases:

* a contact exactly 15 um from a row end passes, and one at 15.005 um fails;
* taps at 27.6 and 55.2 um in a 59.8 um row fail: this is the case of the design review's finding 17, on whole sites;
* a row with no tap fails;
* the sites found are the same in either order of two taps.

The issue asked that a first tap at 14.5 um from the row end fail the same measurement. It doesn't: its contact centre is 14.73 um from the end, inside the 15 um of LU.2. That case stays in the test as a listed miss.

Three traps of the flow
-----------------------

The plan's probe of the flow on this machine found the first two traps below, and this work found the third. The configuration meets each one with a hook, and each hook's file says why it is there.

* **Power grid.** The platform's met1 follow-pins take each ``mesa_clk_site`` row for a single-height row and lay VPWR where the hd rows have VGND. The detailed router reports no violation, because both shapes are fixed. The plan's probe saw the short only in the final report's connectivity check (PSM-0069); the variant run below passed that check and failed LVS. The double-height rows are removed before the power grid and made again after it (``block/pdn_pre.tcl``, ``block/pdn_post.tcl``).
* **Buffer removal.** Timing repair at global placement removes the delay cell as a buffer (RSZ-0026), and ``DONT_USE_CELLS`` does not stop it. Every mesa_clk instance is marked do-not-touch from the floorplan on (``block/floorplan_pre.tcl``). The power grid's global connections skip marked instances (ODB-0383), so the mark comes off for that step and goes back after it.
* **Clock tree.** Clock tree synthesis must buffer the clock pins of the divider and the delay cell, which the mark forbids (ODB-0370, found in this work). The mark comes off for that step (``block/cts_pre.tcl``, ``block/cts_post.tcl``), and ``SKIP_CTS_REPAIR_TIMING = 1`` leaves that step's timing repair to the global route step, where the mark is back.

Detailed placement legalised both movable double-height cells on double-height rows. ``improve_placement`` ran (``ENABLE_DPO`` at its default of 1) without the multi-height error DPL-0400, so it is not turned off.

Variant runs of the flow with the block files of commit ``d37ab0b``, each with one hook left out, on two threads, showed the traps as follows:

* With the double-height rows left in the power grid, the grid laid VDD on met1 at y = 16.32, 27.2, 38.08 and 48.96 um, the bottoms of the four flipped ``mesa_clk_site`` rows, where the hd rows and the mesa_clk cells have VGND. The flow finished, and its final report found all shapes on VDD and on VSS connected (PSM-0040, no PSM-0069 in this run). ``signoff``'s ``routed`` check on that GDS failed LVS: "the ports vdd and vss are shorted".
* Without the do-not-touch marks, global placement's repair removed one buffer (``RSZ-0026 Removed 1 buffers``): the delay cell, which was gone from the placed odb. OpenROAD then crashed (signal 11) in the next step while reading the constraint on the removed cell's input.
* With the marks left on through the power grid, the grid's global connections skipped all three mesa_clk instances (ODB-0383).

Results
-------

The figures below are from ``make block`` of commit ``d37ab0b`` on 8 cores, read from the flow's final report (``6_finish.rpt`` and ``6_report.json`` in the run's folders) and from the routed odb. The flow's seed is fixed (``OR_SEED = 1``).

.. list-table:: Instances of the routed block
   :header-rows: 1

   * - Cell
     - Count
     - Placed by
   * - ``mesa_clk__mux2_1``
     - 1
     - fixed before tapping
   * - ``mesa_clk__div2_1``
     - 1
     - the placer
   * - ``mesa_clk__delay_1``
     - 1
     - the placer
   * - ``mesa_clk__tap_1``
     - 25
     - the tap script
   * - ``sky130_fd_sc_hd__dfrtp_1``
     - 8
     - the counters
   * - ``sky130_fd_sc_hd__ha_1``, ``xor2_1``, ``inv_1``
     - 4, 2, 2
     - the counters' logic
   * - ``sky130_fd_sc_hd__clkbuf_4``
     - 17
     - clock tree synthesis
   * - ``sky130_fd_sc_hd__clkdlybuf4s50_1``
     - 8
     - the flow's output buffers, one on each counter bit
   * - ``sky130_fd_sc_hd__fill_1``, ``_2``, ``_4``, ``_8``
     - 32, 49, 34, 154
     - fill

.. list-table:: The routed block
   :header-rows: 1

   * - Figure
     - Value
   * - Core
     - 59.8 by 43.52 um, 2,602.5 um², 16 hd rows; die 80.04 by 65.28 um
   * - Utilisation
     - 28 %, 728 um² of cells other than fill
   * - Worst setup slack at tt
     - 6.11 ns, no violation
   * - Worst hold slack at tt
     - 0.45 ns, no violation
   * - Power connectivity (final report)
     - all shapes on VDD and on VSS connected (PSM-0040)
   * - Detailed route
     - 0 violations
   * - ``signoff run``, check ``routed``
     - every row cell as now drawn; LVS 724 devices match; Magic and KLayout DRC no violation

``tests/test_block_function.py`` simulates the routed netlist (``build/block/6_final.v``) in Icarus Verilog with the project's cell models and the kit's functional models. The mux selects ``clk0`` for 800 ns, then ``clk1`` for 800 ns, each window opening 100 ns after S changes. In each window, the delayed clock's counter counts every edge of the selected clock and the divider's counter every second edge, within one edge: 80 and 40 with ``clk0`` selected, 59 and 29 with ``clk1`` (58.4 and 29.2 expected). The test also checks that no output is unknown after reset. The counts come from a run on the routed netlist of the run above.

The flow's own report of ``clk_sel``'s shortest period is 3.89 ns, and 3.09 ns for ``clk_div``. The counters set both, not the mesa_clk cells.

.. figure:: block.png
   :width: 100%

   The routed block, rendered by ``make block-picture`` (``block/picture.py``, KLayout in batch mode with the platform's layer properties) from the GDS of the run above. The PNG is generated and committed with its generator. The mux is the wide cell in the middle pair of rows, with a tap against each side. The other columns of small squares are the taps of the other pairs, 27.6 um apart.

Not checked here: the block's timing at ss, antennas and density, which ``signoff``'s ``routed`` check leaves out too, and the block with ``clk1`` selected.
