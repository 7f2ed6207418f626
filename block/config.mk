# OpenROAD-flow-scripts configuration of mesa_clk_block on sky130hd (make block). Paths are from
# the project's root, which the Makefile passes as MESA_ROOT. Each setting that differs from the
# platform's default has its reason beside it.
export DESIGN_NAME = mesa_clk_block
export PLATFORM = sky130hd

export VERILOG_FILES = $(MESA_ROOT)/block/mesa_clk_block.v
export SDC_FILE = $(MESA_ROOT)/block/constraint.sdc

# The mesa_clk cells: the site before the cells that use it, the layouts as now built, the tt Liberty.
export ADDITIONAL_LEFS = $(MESA_ROOT)/cells/lef/mesa_clk_site.lef \
  $(foreach cell,$(MESA_CELLS),$(MESA_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(MESA_CELLS),$(MESA_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(MESA_ROOT)/build/lib/tt/mesa_clk__tt_025C_1v80.lib
# Rows of the double-height site beside the hd rows, for the mesa_clk cells.
export ADDITIONAL_SITES = mesa_clk_site

# A mesa_clk cell enters the block only where the Verilog names it; synthesis and repair never pick one.
export DONT_USE_CELLS += $(MESA_CELLS)

# 130 sites by 16 rows: an even number of rows, so each double-height row starts on an upright hd
# row and every mesa_clk cell has its VGND on a row's VGND. 10 um around the core for the pins.
export DIE_AREA = 0 0 80.04 65.28
export CORE_AREA = 10.12 10.88 69.92 54.40

# The library's own tap cell at its declared pitch, in place of the kit's tap cells.
export MESA_TAP_FILE = $(MESA_ROOT)/cells/tap.toml
export TAPCELL_TCL = $(MESA_ROOT)/block/tap.tcl

# Hooks: the mesa_clk instances kept from repair, the mux fixed before tapping, the double-height
# rows kept out of the power grid, and the instances unmarked for CTS (each hook file says why).
export PRE_FLOORPLAN_TCL = $(MESA_ROOT)/block/floorplan_pre.tcl
export PRE_TAPCELL_TCL = $(MESA_ROOT)/block/tapcell_pre.tcl
export PRE_PDN_TCL = $(MESA_ROOT)/block/pdn_pre.tcl
export POST_PDN_TCL = $(MESA_ROOT)/block/pdn_post.tcl
export PRE_CTS_TCL = $(MESA_ROOT)/block/cts_pre.tcl
export POST_CTS_TCL = $(MESA_ROOT)/block/cts_post.tcl
# CTS runs with the mesa_clk instances unmarked, so its timing repair is left to the global route step.
export SKIP_CTS_REPAIR_TIMING = 1

# The only seed of the flow, fixed.
export OR_SEED = 1
