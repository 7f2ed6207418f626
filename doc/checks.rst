Audit checks
============

``mesa-audit check`` reads a standard-cell library from its GDS, its cell LEF files and the kit's technology LEF, runs the check families on every LEF macro, and writes what it finds. You describe a library in a small TOML file under ``audit/``, and run the audit from the project's root:

.. code-block:: sh

   .venv/bin/mesa-audit check --library audit/sky130_fd_sc_hd.toml
   .venv/bin/mesa-audit check --library audit/mesa_clk.toml --only grid

``make audit`` runs it on sky130_fd_sc_hd (or on ``AUDIT_LIBRARY``), and ``make audit-mesa_clk`` on the project's own library.

The library file
----------------

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - ``name``
     - Library name, which also names the report folder ``build/audit/NAME/``
   * - ``gds``
     - GDS files, as a list of paths that may hold ``*`` and ``$PDK_ROOT``
   * - ``lef``
     - Cell LEF files, and any LEF that defines a site of the cells
   * - ``tech_lef``
     - The kit's technology LEF, read for its sites and routing tracks
   * - ``row_site``
     - The site whose height is the row height
   * - ``pin_layers``
     - The routing layers that carry signal pins, for the pin access family
   * - ``tap_cells``
     - The library's tap cells, for the wells family

``--pin-layers`` and ``--tap-cell`` on the command line take the place of the file's values. Both are checked when the library is read, but no family built so far uses them: the pin access and wells families are not built yet, and the grid and LEF families judge pins on every routing layer. Relative paths are taken from the folder where you run the command. Everything else comes from the library itself: the sites from the LEF SITE statements, the tracks from the PITCH and OFFSET of each routing layer, and the rails from the supply pin shapes that run the full width of most cells.

Every macro of the LEF files is audited, and each must have a cell of the same name in the GDS. Cells of the GDS with no macro are not audited. Shapes are taken from the cell and every cell below it, but labels only from the cell itself, because a label inside a child cell names one of the child's nets.

Reports and exit status
-----------------------

Each finding holds its rule, cell, orientation, a box in um, the measured value, the limit and a one-line message. Every run writes three files to ``build/audit/NAME/`` (or ``--out``):

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``findings.jsonl``
     - Every finding, one JSON object a line
   * - ``summary.md``
     - The inputs, the row site and rails found, and the count of findings per rule and per cell
   * - ``markers.lyrdb``
     - A KLayout marker database with one category per rule, to load over the GDS

The command exits with 0 when no finding is an error, 1 when one is, 2 when an input is missing, empty or can't be parsed, and 3 when the audit itself fails. Every rule below reports errors. The LEF reader refuses any statement it does not know, so a garbled file stops the audit rather than being read in part.

Cell boundary
-------------

A cell's boundary is its prBoundary (235/4). Where there is none, it is the areaid.sc marker (81/4), which is what sky130_fd_sc_hd draws. A marker must merge to one rectangle to be used. Where neither gives one, the LEF SIZE at the LEF ORIGIN is used and ``GRID.BOUNDARY`` is reported. The bounding box of the drawn shapes is never used, because wells and rails overhang the cell's edge.

Rules
-----

.. list-table::
   :header-rows: 1
   :widths: 18 46 14 22

   * - Rule
     - What is checked
     - Limit
     - Source
   * - ``GRID.SITE``
     - The macro names a SITE that a LEF defines. The boundary's width is a multiple of that site's width, and its height a multiple of the row height.
     - exact multiple
     - LEF SITE of the macro, ``row_site``
   * - ``GRID.ORIGIN``
     - The boundary starts at (0, 0), and the LEF ORIGIN brings the boundary's corner to (0, 0).
     - 0 um
     - LEF ORIGIN
   * - ``GRID.MANUFACTURING``
     - Every vertex of every shape, on every layer, lies on the manufacturing grid. Each shape with an off-grid vertex is one finding, measured at its worst vertex.
     - 0.005 um
     - kit rule x.2
   * - ``GRID.PIN_TRACK``
     - Every shape of a signal pin on a routing layer is crossed by a track of its own layer, in every column and row where the cell may be placed, plain and mirrored. A track crosses a shape when its line meets the shape, edges included. The value is the distance to the nearest track in the placement where the shape lies farthest from one.
     - one track
     - technology LEF PITCH and OFFSET
   * - ``GRID.BOUNDARY``
     - The cell has a prBoundary or areaid.sc that merges to one rectangle.
     - one rectangle
     - layers 235/4 and 81/4
   * - ``LEF.SIZE``
     - The LEF SIZE equals the boundary. The value is the larger of the width and height differences.
     - 0 um
     - LEF SIZE
   * - ``LEF.PIN_SHAPE``
     - Every LEF pin shape on a routing layer lies inside drawn metal of that layer on the net that carries the pin's label. The net is followed from the labelled shapes through mcon and the vias, so a pin's li1 may be reached from a label on its met1 rail. Where that leaves a shape outside, the net is followed through licon to poly, to diffusion outside the gates and to taps as well, because the kit's LEF joins li1 that only poly connects.
     - 0 um² outside
     - LEF PIN PORT, GDS labels
   * - ``LEF.PIN_SET``
     - The LEF pins and the labels of the GDS are the same set of names, and each pin's LEF USE agrees with the kit's naming: VPWR, VPB, KAPWR, VPWRIN and LOWLVPWR are power pins, VGND and VNB ground pins, and every other pin a signal.
     - same set
     - LEF PIN USE, GDS labels
   * - ``LEF.OBSTRUCTION``
     - All drawn metal of a routing layer that lies under no LEF pin shape lies under an OBS of that layer.
     - 0 um² uncovered
     - LEF OBS

Labels count when they stand on the label or pin purpose of a routing layer (li1 to met5) or of a well (nwell 64/5 and 64/16, pwell 64/59 and 122/16). The well pins VPB and VNB are held by ``LEF.PIN_SET`` only. Their LEF shapes are not compared with drawn wells, because the p-well of a cell is often not drawn at all.

Tracks are counted from the cell's origin placed at every site of a row and in every row, so a layer takes as many track positions across a cell as its pitch needs to repeat over the site width (vertical tracks) or the row height (horizontal tracks). For li1 to met3 that is one position, because the unithd site is one li1 and met2 pitch wide and the row is eight met1 and four met3 pitches high. met4 takes two and met5 five.
