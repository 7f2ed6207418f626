Audit of sky130_fd_sc_hd
========================

The grid and LEF-against-GDS families were run on all 437 cells of sky130_fd_sc_hd as the kit ships them: the GDS ``libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds``, the LEF ``lef/sky130_fd_sc_hd.lef`` and the technology LEF ``techlef/sky130_fd_sc_hd__nom.tlef`` under ``$PDK_ROOT/sky130A``. The run was ``make audit`` at commit ``08f4c63``, which runs

.. code-block:: sh

   .venv/bin/python -m mesa_audit check --library audit/sky130_fd_sc_hd.toml

and writes ``build/audit/sky130_fd_sc_hd/``. It found 37 error findings in 18 cells and exited with 1, which ``make audit`` accepts for another library. The rules are defined in ``doc/checks.rst``.

Each finding was judged by reading the GDS shapes and the LEF text of the cell involved, and, where they bear on a verdict, the kit's Magic views and the sky130hd platform of OpenROAD-flow-scripts installed on this machine. None of the findings keeps a cell from being used in the kit's flow. One is a real defect of the GDS view without effect on the masks, and the rest follow from conventions of the kit.

.. list-table:: Findings per rule
   :header-rows: 1

   * - Rule
     - Findings
     - Cells
     - Verdict
   * - ``GRID.SITE``
     - 0
     - 0
     -
   * - ``GRID.ORIGIN``
     - 0
     - 0
     -
   * - ``GRID.MANUFACTURING``
     - 1
     - 1
     - Real, on a pin-purpose layer that is no mask
   * - ``GRID.PIN_TRACK``
     - 32
     - 16
     - Kit convention: li1 is not routed on, and the probe cells are left out of the flows
   * - ``GRID.BOUNDARY``
     - 0
     - 0
     -
   * - ``LEF.SIZE``
     - 0
     - 0
     -
   * - ``LEF.PIN_SHAPE``
     - 0
     - 0
     -
   * - ``LEF.PIN_SET``
     - 0
     - 0
     -
   * - ``LEF.OBSTRUCTION``
     - 4
     - 2
     - Kit convention: met5 under the met5.short marker is a resistor and left out of the abstract

``tests/test_audit_report.py`` runs the same two families on the kit's library in every CI run and compares the count of each rule with this table, so a change of the code that moves a count must change this report too.

Boundaries, sites and pin sets
------------------------------

No cell has a prBoundary (235/4), and every cell's areaid.sc (81/4) is one rectangle at the origin that equals its LEF SIZE, so ``GRID.BOUNDARY``, ``GRID.ORIGIN``, ``GRID.SITE`` and ``LEF.SIZE`` find nothing. Every LEF pin has a label in its cell, every label of a routing layer or well in a cell is a LEF pin, and every pin's USE agrees with the kit's names. In ``sky130_fd_sc_hd__macro_sparecell`` the labels of the child cells (A, B, HI and Y) are not the parent's pins, and the audit reads labels from the cell itself only.

``LEF.PIN_SHAPE`` finds nothing. The pin A1 of ``sky130_fd_sc_hd__a31oi_2`` is the one case that needs the net to be followed through poly. Its LEF pin holds the labelled li1 at x 1.955 to 2.665 um and a separate li1 island at x 2.905 to 3.075 um, y 0.995 to 1.325 um, with no label. A poly licon at x 2.905 to 3.075 um, y 1.075 to 1.245 um joins the island to the gate poly, which runs under the licons of the labelled li1 too, so the island is on the A1 net and the LEF is right.

GRID.MANUFACTURING
------------------

``sky130_fd_sc_hd__a2111oi_1`` has a second VNB pin square on 122/16 (pwell.pin) at x 1.975 to 2.145 um, y -0.067 to 0.103 um, 2 nm off the 5 nm grid. The first VNB square, at x 0.145 to 0.315 um, is on the grid, and the LEF writes the same port on the grid at y -0.065 to 0.105 um. The finding is real, but pwell.pin is a pin purpose and no mask layer, and the off-grid check of the kit's KLayout deck (``sky130A_mr.drc``) does not cover that layer, so it has no effect on the masks.

GRID.PIN_TRACK
--------------

Twenty-seven findings in 14 cells are li1 pins that no vertical li1 track (x = 0.23 + 0.46 k um) crosses:

.. list-table::
   :header-rows: 1

   * - Cell
     - Pins
     - Example read from the layout
   * - ``inv_1``
     - A, Y
     - A is the li1 rectangle x 0.320 to 0.650 um, between the tracks at 0.23 and 0.69 um, 0.04 um from the nearer
   * - ``a222oi_1``
     - A1, A2, B1, B2, C2
     - A1 spans x 2.615 to 2.925 um, between the tracks at 2.53 and 2.99 um
   * - ``edfxbp_1``, ``edfxtp_1``, ``sedfxbp_1``, ``sedfxbp_2``, ``sedfxtp_1``, ``sedfxtp_2``, ``sedfxtp_4``
     - D, and SCE and Q in some
     - D spans x 1.695 to 1.915 um, between 1.61 and 2.07 um. Its pin marker on 67/16 is a 0.17 um square at y 1.105 to 1.275 um, centred on the met1 track at y 1.19 um
   * - ``xor3_4``
     - A
     - A spans x 8.525 to 8.935 um, 0.015 um short of the track at 8.51 um
   * - four ``lpflow_lsbuf_*_isowell_tap`` level shifters
     - X
     - X spans x 5.335 to 5.635 um, between 5.29 and 5.75 um

These follow from the kit's convention that li1 is no routing layer. The sky130hd platform sets ``MIN_ROUTING_LAYER`` to met1, and the kit's OpenLane configuration sets ``RT_MIN_LAYER`` to met1. The router reaches an li1 pin with an mcon dropped from a horizontal met1 track, and the pins are drawn for that: each flagged pin is crossed by a met1 track at y = 0.17 + 0.34 k um, and in the flip-flops the pin marker itself is an mcon-sized square on that track. The pin access family, which is not built yet, measures access this way. The rule is kept as it stands, because a library that is routed on li1 needs it.

The other five findings are pins of the probe cells ``probe_p_8`` and ``probec_p_8`` on met3 and met5. Both met3 pins span y 1.025 to 1.355 um and miss the met3 track at y 1.02 um by 5 nm. The met5 pitch of 3.4 um is 1.25 row heights, so the met5 tracks cross a cell at five heights over five rows. The lower met5 port of ``probe_p_8`` X (y 0.56 to 1.945 um) lies 0.9 um from any track in the row where the tracks start 3.06 um above the cell's origin, and its upper port is a 0.21 um strip (y 1.95 to 2.16 um) that the LEF splits off the same met5 plate at the kit's met5.short marker. These findings are true of the cells, but have no consequence: pin X of both cells is also on met4, where tracks cross it, and the sky130hd platform lists both cells in ``DONT_USE_CELLS`` as cells for inserting probe points.

LEF.OBSTRUCTION
---------------

All four findings are drawn met5 of the probe cells that lies under neither a LEF pin nor an OBS: a strip of x 1.25 to 4.27 um, y 1.945 to 1.950 um in ``probe_p_8``, and in ``probec_p_8`` a strip at x 1.06 to 1.16 um and two rings at x 4.36 to 4.56 um. Each is exactly the area of the met5.short marker (72/15). Magic's technology file reads met5 under that marker as the resistor type rm5, and the kit's abstract view leaves it out. The drawn met5 runs across each marker, so the finding is true, but each gap is 5 nm to 0.10 um wide, far below the met5 width and spacing of 1.6 um, and no other wire can use it.

What these families do not see
------------------------------

The reading of the findings showed three things that the two families do not judge. The GDS pin-purpose shapes are not compared with the LEF pins: in ``probec_p_8`` the label X and its met3 pin marker (70/16, x -0.49 to -0.17 um) sit on a via stack that the LEF declares as met3 and met4 OBS. A track that meets a pin at its edge counts as crossing it, although a wire on that track would stick out of the pin. Label positions are not held to the grid, for example the VNB label of ``a2111oi_1`` at y 0.018 um.

Time
----

``benches/audit_speed.py`` at commit ``08f4c63`` read the library and ran both families five times on one core (core 0 of an 8-core AMD EPYC host). A run took 1.85 s at the median and 2.35 s at the slowest, reading included, against a budget of 10 s.
