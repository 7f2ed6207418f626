# mesa-audit and mesa_clk

PYTHON_311 ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
CELLS := mesa_clk__delay_1 mesa_clk__div2_1 mesa_clk__mux2_1 mesa_clk__tap_1
CONFIG := signoff/mesa_clk.toml
AUDIT_LIBRARY ?= sky130_fd_sc_hd

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LAYOUT_SOURCES := $(wildcard src/mesa_audit/tech/*.py src/mesa_clk/layout/*.py)
CHAR_SOURCES := $(wildcard src/mesa_clk/characterise/*.py) src/mesa_clk/studies/spice.py
LIBS := build/lib/tt/mesa_clk__tt_025C_1v80.lib build/lib/ss/mesa_clk__ss_100C_1v60.lib
BLOCK := build/block/6_final.odb build/block/6_final.gds build/block/6_final.v
BLOCK_RESULTS := build/block/work/results/sky130hd/mesa_clk_block/base

.PHONY: all venv gds lef extract lib specify block block-picture audit audit-mesa_clk sweep sweep-div2 signoff test clean

all: venv gds lef audit

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt pyproject.toml
	$(PYTHON_311) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip==23.2.1
	$(VENV)/bin/pip install --quiet -r requirements.txt
	$(VENV)/bin/pip install --quiet --no-deps -e .
	touch $@

gds: $(GDS)

build/gds/%.gds: $(LAYOUT_SOURCES) $(VENV)/.installed
	$(PY) -m mesa_clk.layout.build $*

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds scripts/lef.tcl cells/spice/%.spice cells/verilog/%.v
	$(PY) -m mesa_clk.views.lef $*

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/spice/%.spice
	signoff extract $(CONFIG) $*

lib: $(LIBS)

# One ngspice process per cell, corner and part, as many at once as this process has cores.
$(LIBS) &: $(EXTRACTED) $(CHAR_SOURCES) $(wildcard cells/lef/mesa_clk__*.lef)
	$(PY) -m mesa_clk.characterise

# Rewrites the specify blocks of the committed Verilog models from the tt Liberty.
specify: build/lib/tt/mesa_clk__tt_025C_1v80.lib
	$(PY) -m mesa_clk.characterise.specify $<

block: $(BLOCK)

# The clock block of block/, from Verilog to GDS by OpenROAD-flow-scripts in FLOW_HOME, run afresh in
# build/block/work; the routed odb and GDS are left in build/block/ for signoff's routed check.
$(BLOCK) &: $(wildcard block/*.v block/*.sdc block/*.mk block/*.tcl) cells/tap.toml cells/lef/mesa_clk_site.lef \
		$(GDS) $(LEF) build/lib/tt/mesa_clk__tt_025C_1v80.lib
	@test -n "$(FLOW_HOME)" -a -f "$(FLOW_HOME)/Makefile" || { echo "make block: FLOW_HOME must name OpenROAD-flow-scripts" >&2; exit 2; }
	rm -rf build/block
	mkdir -p build/block
	$(MAKE) -C build/block -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		MESA_ROOT=$(CURDIR) MESA_CELLS="$(CELLS)" WORK_HOME=$(CURDIR)/build/block/work
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.v build/block/

# Renders the routed block to doc/block.png, which is committed with this generator (block/picture.py).
block-picture: build/block/6_final.gds
	klayout -zz -r block/picture.py -rd gds=build/block/6_final.gds -rd lyp=$(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp \
		-rd out=doc/block.png

# Another library's findings are reported, not failed on; only an input the audit can't read (exit 2) stops the build.
audit: venv
	$(PY) -m mesa_audit check --library audit/$(AUDIT_LIBRARY).toml || [ $$? -eq 1 ]

audit-mesa_clk: gds
	$(PY) -m mesa_audit check --library audit/mesa_clk.toml

sweep: venv
	$(PY) -m mesa_clk.studies.delay_sweep

sweep-div2: venv
	$(PY) -m mesa_clk.studies.div2_sweep

signoff: gds lef extract lib block
	signoff run $(CONFIG)

test: venv gds lef extract lib block
	$(PY) -m pytest
	$(MAKE) audit audit-mesa_clk
	$(MAKE) signoff

clean:
	rm -rf build
