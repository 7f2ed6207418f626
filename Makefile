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

.PHONY: all venv gds lef extract audit audit-mesa_clk sweep sweep-div2 signoff test clean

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

# Another library's findings are reported, not failed on; only an input the audit can't read (exit 2) stops the build.
audit: venv
	$(PY) -m mesa_audit check --library audit/$(AUDIT_LIBRARY).toml || [ $$? -eq 1 ]

audit-mesa_clk: gds
	$(PY) -m mesa_audit check --library audit/mesa_clk.toml

sweep: venv
	$(PY) -m mesa_clk.studies.delay_sweep

sweep-div2: venv
	$(PY) -m mesa_clk.studies.div2_sweep

signoff: gds lef extract
	signoff run $(CONFIG)

test: venv gds lef
	$(PY) -m pytest
	$(MAKE) audit audit-mesa_clk
	$(MAKE) signoff

clean:
	rm -rf build
