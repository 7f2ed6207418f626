Design review
=============

The plan for mesa-audit and mesa_clk went through a design review before any design work began, and each row below names the test or run of the project that covers one finding. A second design review worked from the plan and the specification alone, without simulation, and its cases are in the second table. Faults found in signed-off cells are in the last table.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - One ngspice process per point meant 2,000 to 2,700 model loads of 9 to 11 s each, or 3 to 4 hours on two cores against a 12 minute slot.
     - critical
     - One ngspice process per cell and corner runs all of that cell's points through ``alter``, with short windows from ``.ic`` and searches capped at eight steps.
     - ``tests/test_characterise_run.py`` checks that the last ``make lib`` started exactly one ngspice process for each of the 16 parts of its plan (``doc/characterisation.rst``), and ``doc/ci.rst`` gives the two-core time of ``make lib``.
   * - 2
     - The hd tables have other indexes at each corner in 411 of 414 cells, so growth at each table's centre gave a median of 2.043 where a fixed point gives 1.734.
     - major
     - The slow delay is interpolated at the typical table's centre, and combinational and sequential cells have separate medians (1.697 and 1.949 on hd).
     - Not built yet (pruning study). That issue adds the test on a hand-computed five-cell example with shifted indexes and the hd run of ``mesa-audit prune``.
   * - 3
     - A margin of 0.10 flagged 139 of 414 hd cells, which put a locked zero-flag row for mesa_clk nearly out of reach.
     - critical
     - The margin is 0.25, close to the first-pass bar of Section 3.6 of "Design enablement for near/sub-threshold operation and voltage stacking", and growth is a goal per cell.
     - Not built yet (pruning study), which adds the hd run. The goals ``prune.CELL_growth`` are already in the specification.
   * - 4
     - signoff runs a deck bench at one corner, so no deck can print a ratio across corners.
     - major
     - The pruning study is a command bench that reads the Liberty files of both corners and declares ``no_corners`` with its reason.
     - Not built yet (pruning study). The ``prune`` bench goes into ``signoff/mesa_clk.toml`` with that issue.
   * - 5
     - At 0.8 of the kit's area (three columns) the delay cell gave either 0.16 ns or 0.63 ns with 205 ps of slew, against a window of 0.45 to 0.60 ns.
     - major
     - The delay cell's area goal is 1.0 (four columns), and its rising and falling delays must each lie within 0.45 to 0.60 ns.
     - The delay bench gives ``delay_rise_1`` and ``delay_fall_1`` for ``mesa_clk__delay_1``. The sizing study is not built yet (sizing study).
   * - 6
     - Least energy with only a slew filter picks the smallest devices, which gives a delay cell near 0.2 ns and the same sizes for drives 1, 2 and 4.
     - major
     - Each cell is sized at its drive's load of 5, 10 or 20 fF, with slew at most 150 ps at tt and 300 ps at ss, and delay cells within their delay window.
     - Not built yet (sizing study), which writes one table per cell.
   * - 7
     - A tap cell swaps nsdm and psdm at its sides, so ``WELL.CONTINUITY`` would flag ``mesa_clk__tap_1`` and the clean library would fail its own audit.
     - major
     - Declared tap cells are exempt from the implant bands only, and their n-well and hvtp are still checked.
     - ``tests/test_audit_wells.py`` holds both directions: the kit's ``tapvpwrvgnd_1`` has no ``WELL.CONTINUITY`` finding in the hd audit, and a logic cell with a shortened psdm band has one, as has a tap cell whose n-well is short. ``make test`` runs ``make audit-mesa_clk`` on all four families, which must exit 0, before ``signoff run`` plants any fault.
   * - 8
     - Hashed edge profiles still left about 450,000 pairs on hd, near 11 minutes against a budget of one minute.
     - major
     - Each edge is tested alone against half of each spacing rule, and only shapes that cross an edge and edges that fail are paired. Top and bottom bands are judged once per cell.
     - ``tests/test_audit_wells.py`` bounds the profile pairs that the wells and abutment families judge on hd at 5,000 (1,160 at commit ``047ee13``). ``doc/audit_sky130_fd_sc_hd.rst`` gives the one-core time of both families on hd from ``benches/audit_speed.py``.
   * - 9
     - hd has no prBoundary, and a bounding-box fallback would give 1,311 false ``LEF.SIZE``, ``GRID.ORIGIN`` and ``GRID.SITE`` findings.
     - major
     - The boundary is the prBoundary, else the areaid.sc marker, else the LEF SIZE with a ``GRID.BOUNDARY`` finding, and never the bounding box.
     - ``tests/test_audit_hd.py`` reads ``sky130_fd_sc_hd__inv_1`` from the kit and finds its boundary on areaid.sc, 0, 0 to 1.38, 2.72. ``tests/test_audit_grid.py`` holds a cell with neither marker, which is reported as ``GRID.BOUNDARY`` and measured by its LEF SIZE. The hd audit in ``doc/audit_sky130_fd_sc_hd.rst`` reports no ``LEF.SIZE``, ``GRID.ORIGIN`` or ``GRID.SITE`` finding.
   * - 10
     - A bisection from the other side shares the nominal measurement, edge and threshold with the setup search, so a bug on the falling clock edge passes both.
     - major
     - An independently written deck on the same extracted netlist measures CLK-Q at 10 ns and at the reported offset on the rising edge and expects a ratio of 1.05 ± 0.01.
     - Not built yet (CLK-Q and setup study). That deck runs in pytest.
   * - 11
     - A bare capacitor draws C V squared from VPWR on the rising edge only, so the energy hand check was off by a factor of 2.
     - minor
     - Rising plus falling energy is compared with C V squared, within 2 %.
     - ``tests/test_delay_sweep.py`` compares the delay sweep's energy measurement on an ideal switch with a bare 5 fF load against C V squared over 2 per transition (8.1 fJ), within 2 %. The energy benches are not built yet (energy benches), and their own test comes with them.
   * - 12
     - Four minutes of characterisation on 8 cores take 16 on 2, and the plan's own estimates summed to 59 minutes.
     - major
     - The budget is 45 minutes on two cores, set from the time of every step under ``taskset -c 0,1`` and kept in ``doc/ci.rst``.
     - The two-core timing table in ``doc/ci.rst``, for the steps built so far, characterisation and the block among them: ``make test`` took 1,985 s at commit ``d37ab0b``. The studies join it as they are built (CI timing).

A review of the plan for the next five pieces of work, made after the first cells were signed off, added the rows below.

.. list-table:: Findings of the review after the first cells
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 13
     - At power-up with A1 stopped, RESET_B low and S at 0, a held select that comes up at 1 waits for A1's enable, so X stays low with A0 running.
     - critical
     - While RESET_B is low the held select follows S.
     - ``tests/test_mux_stopped_clock.py`` runs the ``stopped_clock`` bench on the extracted ``mesa_clk__mux2_1`` at tt. One instance starts with the held select set by ``.ic`` to side 1 while A1 is still, and the test fails unless X follows A0 within two falling edges of A0 after RESET_B's release.
   * - 14
     - Pin access on li1 tracks alone counts no point on either pin of ``sky130_fd_sc_hd__inv_1``, and none on 149 of 1,693 li1 signal pins of hd, which OpenROAD reaches.
     - major
     - Access points are counted as OpenROAD's detailed router takes them, each with its kind.
     - Not built yet (audit kit: pin access), on the pending list. ``GRID.PIN_TRACK`` reports the same ``inv_1`` pins, and ``doc/audit_sky130_fd_sc_hd.rst`` explains why.
   * - 15
     - hd has real findings, so an audit that exits 1 on them would stop ``make all`` at the README's first command.
     - major
     - The audit of another library reports its findings and stops the build only on exit 2, and CI compares the hd counts per rule with the committed report.
     - ``make audit`` accepts exit 1 and stops on 2. ``tests/test_audit_report.py`` runs the hd audit with all four families in every CI run and compares its counts per rule with the table in ``doc/audit_sky130_fd_sc_hd.rst``, where the wells and abutment families report 161 findings at commit ``047ee13``.
   * - 16
     - Twelve five-by-five constraint tables of the mux at eight search steps are about 2,400 transients a corner, or 21 minutes for one process.
     - major
     - Constraint tables of three by three, searches started from the neighbour's bracket, and a point count per cell and arc written before coding.
     - The point budget in ``doc/characterisation.rst`` (three-by-three tables, at most 1,858 transients a corner in 16 processes), the launch count of ``tests/test_characterise_run.py`` and the two-core time of ``make lib`` in ``doc/ci.rst``.
   * - 17
     - Taps at 27.5 and 55.5 um in a 60 um row pass a test of one tap per pitch from both ends, yet leave diffusion 27 um from a tap.
     - major
     - The first tap within half a pitch of each row end and of each blockage, then at most one pitch apart.
     - ``tests/test_block_taps.py`` runs the block's tap script in OpenROAD on row pairs of twelve widths, on four pairs of which one is split by a blockage, and on a pair with the mux fixed in it, and measures every site against 15 um to the nearest tap contact of its pair. Taps at 27.6 and 55.2 um in a 59.8 um row fail that measure (``doc/block.rst``). The audit's ``TAP.DISTANCE`` is not built yet (audit kit: wells), on the pending list.

.. list-table:: Cases of the second design review
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - If S returns during a handover, both enables of the mux can rise. With periods of 7 ns on A0 and 10 ns on A1, S falling 0.3 ns after A1's first stage has taken a 1 gives X a 0.3 ns low pulse, which one switch of S at each of the 16 phases never shows.
     - critical
     - The mux holds its select internally and takes a new S only once the previous handover has finished. Benches reverse S at each stage of a handover and measure the high and low pulses of X.
     - The row ``glitch_mux2_1`` of ``signoff run signoff/mesa_clk.toml``, whose ``glitch`` bench runs this case as its second instance on the extracted layout at tt and ss, and reverses S at each stage of a handover in its first. At commit ``01bc737`` the case gave no pulse shorter than 3.39 ns (``doc/cells.rst``, Verification). ``tests/test_mux_function.py`` runs it on the schematic.
   * - 2
     - The dividers have only minimum pulse widths on CLK, so a 0.40 ns clock that meets 0.15 ns high and low passes timing analysis while a 0.45 ns feedback loop misses a toggle.
     - major
     - The shortest CLK period at which each divider still divides is characterised at both corners and written as the Liberty minimum period of CLK. A test checks that a shorter clock is reported as a violation.
     - ``make lib`` writes ``min_period`` on CLK of ``mesa_clk__div2_1`` at tt and ss. ``tests/test_min_period.py`` runs its own ngspice deck on the extracted netlist at tt, where the cell divides at 1.05 times that period and does not at 0.9 times, and OpenSTA reports a violation for a clock 3 % shorter and none for one 3 % longer. The divide-by-3 cell is not built yet.
   * - 3
     - Energy from VPWR alone makes load moved onto the input pin look like a saving. A div2 at 30 fJ with a 7 fF CLK pin reports 0.75 against a kit divider at 40 fJ with a 2 fF pin, where the full ratio is 52.7 over 46.5 fJ, or 1.13.
     - major
     - Each input's charge per rising edge times VDD is added to the VPWR energy of both the cell and its kit equivalent, over whole output periods.
     - The schematic sweep of the delay cell in ``doc/studies.rst`` already counts input charge this way. The energy benches and the sizing study are not built yet (energy benches, sizing study) and are on the pending list with this rule.

.. list-table:: Faults found in signed-off cells
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - S changing as RESET_B rose enabled both mux sides, merging clocks on X.
     - critical
     - Synchronisers reset by ready, set once the closed latch has decided.
     - ``tests/test_mux_reset_select.py``, extracted mux, tt and ss.
   * - 2
     - The low CLK pulse of div2_1 was searched only from Q low long held; from Q high, the Liberty's 0.21 ns gave 89 % push-out at tt.
     - major
     - Searched from five starts; the longest written.
     - ``tests/test_div2_pulse.py``, extracted, tt and ss.
