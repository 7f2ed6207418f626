CI timing
=========

``.ci/run`` installs any missing EDA tool from Debian's packages, then runs ``make test``: the GDS and LEF build, pytest, the audits of sky130_fd_sc_hd and mesa_clk, ``signoff extract`` and ``signoff run signoff/mesa_clk.toml``. Its budget is 45 minutes on two cores, well inside CI's own limit.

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

The characterisation, the studies, the block and the other audit families are not built yet. Their steps will be timed the same way when they join CI, and the budget is checked against the sum.
