# mesa-audit

mesa-audit is a Python kit for checking SKY130 standard-cell libraries from their layout and abstract views. It is built on gdsfactory, with its own layer map, rule values and cross-sections for the kit's layers.

The kit is proven on mesa_clk, a library of double-height clock cells that sit in ordinary 2.72 um sky130_fd_sc_hd rows. Each cell is generated from Python source, given a hand-written schematic and a Verilog model, abstracted to LEF by Magic, characterised, placed and routed in a clock block by OpenROAD, and signed off by `signoff`.

## Commands

| Command | What it does |
| --- | --- |
| `make all` | Creates `.venv`, installs the pinned packages, builds the GDS and LEF of every mesa_clk cell under `build/`, and audits sky130_fd_sc_hd into `build/audit/sky130_fd_sc_hd/`. |
| `make test` | The same set-up and build, then `signoff extract`, `make lib`, `make block`, pytest, the audits of sky130_fd_sc_hd and mesa_clk, and `signoff run signoff/mesa_clk.toml`. `.ci/run` calls it. |

`make lib` characterises every cell at tt and ss on the extracted netlists and writes `build/lib/tt/mesa_clk__tt_025C_1v80.lib` and `build/lib/ss/mesa_clk__ss_100C_1v60.lib`, with copies committed in `cells/lib/` (`doc/characterisation.rst`). `make specify` writes the `specify` blocks of the Verilog models from the tt Liberty.

`make block` places and routes the clock block of `block/` with OpenROAD-flow-scripts on sky130hd, using every row cell, and leaves `build/block/6_final.odb` and `6_final.gds` for `signoff`'s `routed` check. The library's tap cell and tap pitch are declared in `cells/tap.toml`, which the block's tap script reads. `make block-picture` renders the routed block to `doc/block.png` (`doc/block.rst`).

`make sweep` and `make sweep-div2` repeat the schematic sweeps of the delay cell and the divide-by-2 cell (`doc/studies.rst`).

`make audit` runs `mesa-audit check` on sky130_fd_sc_hd, or on the library that `AUDIT_LIBRARY` names in `audit/`. Its findings are reported and do not stop the build; only an input that the audit can't read (exit 2) does. `make audit-mesa_clk` audits the project's own library and fails on any error finding. `doc/checks.rst` lists the rules, and `doc/audit_sky130_fd_sc_hd.rst` reports what the audit finds in the kit's library.

## What you need

`signoff` is a tool that this project needs and does not contain. It judges the library: DRC, LVS, extraction, LEF, abutment, originality, the specification's rows and goals. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed, with its reason, in `signoff/pending`, which `signoff run` and CI print.

The build also needs the SKY130 kit under `$PDK_ROOT` (sky130A), OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD (`openroad`), Magic, Netgen, KLayout, ngspice, Icarus Verilog, Yosys, OpenSTA (`sta`) and Python 3.11. `.ci/run` installs the Debian package of any of these tools that is missing, except OpenROAD, OpenROAD-flow-scripts and OpenSTA, which come with the machine like `signoff`.

gdsfactory is pinned to 9.45.0, the newest release served for Python 3.11 (9.51.0 needs Python 3.12). Every package is pinned in `requirements.txt`.

## The library

| Cell | Function | State |
| --- | --- | --- |
| `mesa_clk__delay_1` | Non-inverting delay, 0.45 to 0.60 ns at the typical corner | drawn, drc, lvs, lef and abutment clean; delay rows met; Liberty at tt and ss, logic and arcs met |
| `mesa_clk__div2_1` | Divide-by-2, Q toggles on the rising edge of CLK, RESET_B low clears Q | drawn on nine columns, drc, lvs, lef and abutment clean; duty row met at tt and ss (`doc/div2.rst`); Liberty with `min_period` at tt and ss, logic and arcs met |
| `mesa_clk__mux2_1` | Glitch-free 2:1 clock mux, S selects A0 or A1, RESET_B low holds X low | drawn on 64 columns, drc, lvs, lef and abutment clean; glitch row met at tt and ss; S swept across RESET_B's release enables one side only, at tt and ss; Liberty with a statetable at tt and ss, logic and arcs met; area goal unmet at 1.333 of the kit's circuit (`doc/cells.rst`) |
| `mesa_clk__tap_1` | Double-height well tap, n-tap to VPWR, p-taps to VGND in both outer bands | drawn and clean; in the Liberty with its area and supply pins; declared with its 28 um pitch in `cells/tap.toml` |

All four cells are placed and routed in the clock block (`doc/block.rst`), whose GDS passes `signoff`'s `routed` check: DRC in Magic and KLayout, and LVS.

Every cell has Liberty at tt and ss from `make lib`, and a Verilog model whose `specify` block comes from the tt Liberty. The other cells of the specification (the mux's drives 2 and 4, the second divide-by-2 drive, the divide-by-3 and the second delay drive), the audit kit's pin access family and the studies are not built yet. Each has a row in `signoff/pending`. The audit's grid, LEF-against-GDS, wells and abutment families are built, and mesa_clk audits with no error finding. The wells family reads the tap cell and pitch from `cells/tap.toml`, the same file as the block's tap script.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `src/mesa_audit/tech/` | Layer map, rule values with the kit's rule names, tracks read from the kit's technology LEF, cross-sections |
| `src/mesa_audit/` | Library reader (`library.py`, `lef.py`), check families (`checks/`), reports (`report.py`), command line (`cli.py`) |
| `audit/` | One TOML file per audited library, and the tap file of sky130_fd_sc_hd |
| `src/mesa_clk/layout/` | Double-height row template, MOS stacks and contacts, one generator per cell |
| `src/mesa_clk/views/` | Pins from the schematic and Verilog model, LEF by Magic (`scripts/lef.tcl`) |
| `src/mesa_clk/studies/` | The schematic sweeps of the delay and divide-by-2 cells, and the project's ngspice runner |
| `src/mesa_clk/characterise/` | The characteriser, its Liberty writer, the mux's statetable and the Verilog `specify` generator |
| `cells/` | Schematics, Verilog models, committed LEF and Liberty, the site `mesa_clk_site`, and the tap file `tap.toml` |
| `block/` | The clock block: Verilog, constraints, flow configuration, the tap script, the flow's step hooks, and the picture's generator |
| `benches/` | SPICE benches that `signoff` runs for the specification's rows, the duty bench's crossing script, and the audit's timing script |
| `tests/` | pytest, with planted faults and other written inputs in `tests/cases/` |
| `signoff/` | `mesa_clk.toml`, the locked `mesa_clk.limits.toml` and `pending` |
| `doc/` | Studies, audit rules and the hd audit, the clock block, design review table, CI timing |
