CI timing
=========

``.ci/run`` installs any missing EDA tool from Debian's packages, then runs ``make test``: the GDS and LEF build, ``signoff extract``, ``make lib``, ``make block``, pytest, the audits of sky130_fd_sc_hd and mesa_clk, and ``signoff run signoff/mesa_clk.toml``. Its budget is 45 minutes on two cores, well inside CI's own limit.

With the clock block, ``.ci/run`` of commit ``d37ab0b``, in a fresh clone with an empty ``HOME`` under ``taskset -c 0,1``, passed with ``make test`` taking 1,985 s and ``signoff run`` ending in SIGNOFF OPEN, with ``routed`` passing. The steps took the times below, read from the clone's file times and logs.

.. list-table::
   :header-rows: 1

   * - Step
     - Time (s)
   * - Virtual environment and pinned packages
     - 141
   * - GDS, LEF and extraction of the four cells
     - 49
   * - ``make lib``, 16 ngspice processes two at a time, 1,512 transients
     - 559
   * - ``make block``, OpenROAD-flow-scripts from Verilog to GDS (the flow's own steps 104 s)
     - 136
   * - pytest, 492 tests and two listed misses
     - 276
   * - Audits of sky130_fd_sc_hd and mesa_clk
     - 18
   * - ``signoff run``, of which ``arcs`` 681 s, ``logic`` 370 s, ``spec`` 368 s, ``routed`` 281 s and ``abutment`` 279 s run side by side
     - 806

``make block`` took 121 s on 8 cores for the same commit's block files. Its longest steps on two cores were detailed routing (39 s), global routing (33 s) and clock tree synthesis (12 s).

With the characteriser, ``.ci/run`` of commit ``1f90460`` passed the same way with ``make test`` taking 1,576 s: the virtual environment 138 s, GDS, LEF and extraction 53 s, ``make lib`` 501 s, pytest 219 s for 456 tests and one listed miss, the audits 17 s and ``signoff run`` 648 s.

With the mux's ready and its release sweep, ``.ci/run`` of commit ``714ca52``, in a fresh clone with an empty ``HOME`` under ``taskset -c 0,1``, passed the same way with ``make test`` taking 1,554 s: the virtual environment 64 s, GDS, LEF and extraction 27 s, ``make lib`` 339 s for 1,570 transients, ``make block`` 61 s, pytest 697 s for 628 tests and one listed miss, the audits 14 s and ``signoff run`` 352 s (``arcs`` 298 s).

``make lib`` stays under its 15 minute limit on two cores with about 6 minutes to spare. The mux's parts take most of it. In that run its tables took 163 s at tt and 198 s at ss, its reset constraints 99 and 163 s, its select constraints 90 and 143 s and its pulse widths 29 and 47 s, against at most 21 s for each part of the other cells.

With the divider's pulse widths searched from five starts, ``.ci/run`` of commit ``fe726d4``, in a fresh clone with an empty ``HOME`` under ``taskset -c 0,1``, passed the same way with ``make test`` taking 2,210 s: the virtual environment 79 s, GDS, LEF and extraction 29 s, ``make lib`` 409 s for 1,776 transients, ``make block`` 74 s, pytest 914 s for 661 tests and one listed miss, the audits 20 s and ``signoff run`` 685 s (``arcs`` 592 s, beside the other checks). ``signoff run --only arcs`` alone on two other cores took 322 s on that clone and 315 s on a copy of it with the Liberty files of ``317d1a7``.

``.ci/run`` of commit ``bfe2ec6``, in a fresh clone with an empty ``HOME`` under ``taskset -c 0,1``, passed with ``make test`` taking 178 s. With the divide-by-2 cell, ``.ci/run`` of commit ``747caab`` passed the same way in 226 s, of which ``make test`` took 225 s (pytest 18.9 s for 243 tests). With the clock mux and its glitch bench, ``.ci/run`` of commit ``7ff2492`` passed the same way in 401 s, of which ``make test`` took 400 s (pytest 64.2 s for 371 tests and one listed miss).

The table gives each step's time on two cores (``taskset -c 0,1``), measured on 2026-12-20 in a fresh clone of commit ``28cc292`` with an empty ``HOME``, each step run on its own after the one before. The pytest figure is from a second run once the GDS had been built, as ``make test`` runs it.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Time (s)
   * - Virtual environment and pinned packages
     - ``make venv``
     - 80.7
   * - Tests, with the audit's rule cases and the hd count check
     - ``.venv/bin/python -m pytest``
     - 9.7
   * - GDS of both cells
     - ``make gds``
     - 5.8
   * - LEF by Magic
     - ``make lef``
     - 7.2
   * - Extraction
     - ``make extract``
     - 2.9
   * - Audit of sky130_fd_sc_hd
     - ``make audit``
     - 6.0
   * - Audit of mesa_clk
     - ``make audit-mesa_clk``
     - 2.9
   * - Sign-off, with the two planted faults
     - ``signoff run signoff/mesa_clk.toml``
     - 56.4
   * - The faults check alone
     - ``signoff run signoff/mesa_clk.toml --only faults``
     - 42.7

Each planted fault copies the project, applies its patch and runs the audit of mesa_clk, and the off-grid pin fault also rebuilds the GDS and LEF in its copy, so the faults take most of the sign-off's time. The delay sweep, which CI does not run, took 27.2 s on two cores at commit ``57f0527``. The divide-by-2 sweep, which CI does not run either, took 46 s with its two corner processes on an 8-core machine, as ``doc/studies.rst`` records.

Loading the kit's models dominates every ngspice run. On the same machine one ngspice process that reads ``libs.tech/combined/sky130.lib.spice`` at tt and solves the operating point of one nfet took 6.5, 5.7 and 5.2 s in three runs on one core (``taskset -c 0``). The delay sweep therefore runs all points of a corner in one ngspice process, changing sizes with ``alterparam``.

The studies and the other audit families are not built yet. Their steps will be timed the same way when they join CI, and the budget is checked against the sum.
