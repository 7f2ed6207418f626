# mesa-audit

mesa-audit is a Python kit for checking SKY130 standard-cell libraries from their layout and abstract views. It is built on gdsfactory, with its own layer map, rule values and cross-sections for the kit's layers.

The kit is proven on mesa_clk, a library of double-height clock cells that sit in ordinary 2.72 um sky130_fd_sc_hd rows. Each cell is generated from Python source, given a hand-written schematic and a Verilog model, abstracted to LEF by Magic, and signed off by `signoff`.

## Commands

| Command | What it does |
| --- | --- |
| `make all` | Creates `.venv`, installs the pinned packages, and builds the GDS and LEF of every mesa_clk cell under `build/`. The audit of sky130_fd_sc_hd joins it when the audit kit's checks exist. |
| `make test` | The same set-up and build, then pytest, `signoff extract` and `signoff run signoff/mesa_clk.toml`. `.ci/run` calls it. |

`make sweep` repeats the delay cell's schematic sweep (`doc/studies.rst`).

## What you need

`signoff` is a tool that this project needs and does not contain. It judges the library: DRC, LVS, extraction, LEF, abutment, originality, the specification's rows and goals. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed, with its reason, in `signoff/pending`, which `signoff run` and CI print.

The build also needs the SKY130 kit under `$PDK_ROOT` (sky130A), Magic, Netgen, KLayout, ngspice and Python 3.11. `.ci/run` installs the Debian package of any of the EDA tools that is missing.

gdsfactory is pinned to 9.45.0, the newest release served for Python 3.11 (9.51.0 needs Python 3.12). Every package is pinned in `requirements.txt`.

## The library

| Cell | Function | State |
| --- | --- | --- |
| `mesa_clk__delay_1` | Non-inverting delay, 0.45 to 0.60 ns at the typical corner | drawn, drc, lvs, lef and abutment clean; delay rows met |
| `mesa_clk__tap_1` | Double-height well tap, n-tap to VPWR, p-taps to VGND in both outer bands | drawn and clean |

The other cells of the specification (the glitch-free muxes, the dividers and the second delay drive), the characteriser and Liberty, the audit kit's checks, the studies and the routed block are not built yet. Each has a row in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `src/mesa_audit/tech/` | Layer map, rule values with the kit's rule names, tracks read from the kit's technology LEF, cross-sections |
| `src/mesa_clk/layout/` | Double-height row template, MOS stacks and contacts, one generator per cell |
| `src/mesa_clk/views/` | Pins from the schematic and Verilog model, LEF by Magic (`scripts/lef.tcl`) |
| `src/mesa_clk/studies/` | The delay cell's schematic sweep |
| `cells/` | Schematics, Verilog models, committed LEF and the site `mesa_clk_site` |
| `benches/` | SPICE benches that `signoff` runs for the specification's rows |
| `signoff/` | `mesa_clk.toml`, the locked `mesa_clk.limits.toml` and `pending` |
| `doc/` | Studies, design review table, CI timing |
