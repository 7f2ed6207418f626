CI timing
=========

``.ci/run`` installs any missing EDA tool from Debian's packages, then runs ``make test``: pytest, the GDS and LEF build, ``signoff extract`` and ``signoff run signoff/mesa_clk.toml``. Its budget is 45 minutes on two cores, well inside CI's own limit.

The table gives each step's time on two cores (``taskset -c 0,1``), measured on 2026-12-20 in a fresh clone of commit ``57f0527`` with an empty ``HOME``, each step run on its own after the one before. The whole ``.ci/run`` of the same commit, under the same ``taskset``, took 1 min 55 s.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Time (s)
   * - Virtual environment and pinned packages
     - ``make venv``
     - 89.9
   * - Tests
     - ``.venv/bin/python -m pytest``
     - 5.9
   * - GDS of both cells
     - ``make gds``
     - 6.5
   * - LEF by Magic
     - ``make lef``
     - 1.3
   * - Extraction
     - ``make extract``
     - 3.2
   * - Sign-off
     - ``signoff run signoff/mesa_clk.toml``
     - 12.6
   * - Delay sweep (not part of CI)
     - ``make sweep``
     - 27.2

Loading the kit's models dominates every ngspice run. On the same machine one ngspice process that reads ``libs.tech/combined/sky130.lib.spice`` at tt and solves the operating point of one nfet took 6.5, 5.7 and 5.2 s in three runs on one core (``taskset -c 0``). The delay sweep therefore runs all points of a corner in one ngspice process, changing sizes with ``alterparam``.

The characterisation, the studies and the block are not built yet. Their steps will be timed the same way when they join CI, and the budget is checked against the sum.
