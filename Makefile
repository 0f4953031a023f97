PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lna mixer vco divider ifamp detector bias power
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/cosim/talwake_ctrl.so
RTL := rtl/talwake_ctrl.sv rtl/talwake_ctrl_cosim.sv

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# python packages in a virtual environment, because a system python may refuse pip install;
# its python3 comes first on the path of every recipe and of the runs that signoff starts
VENV := build/venv
PACKAGES := $(VENV)/installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build netlist cosim wake test check
all: build wake

build: $(PACKAGES) netlist cosim layout

$(PACKAGES): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

netlist: $(NETLISTS)

cosim: $(COSIM)

# xschem exits 0 on a missing symbol, so the netlist is checked for its subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/netlist/$*.log; rm -f $@; exit 1; }
	@! grep -i 'error\|not found' build/netlist/$*.log || { rm -f $@; exit 1; }

# vlnggen names its library after the first .v argument, so the .sv build comes out as .so
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module talwake_ctrl_cosim \
	  $(addprefix $(CURDIR)/,$(RTL)) >vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# vco core: magic draws it, finish.py adds the rhigh layers that magic omits
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout layout-png
layout: build/layout/vco.gds build/layout/vco.spice

build/layout/vco.gds: layout/vco.tcl layout/pcells.py layout/finish.py | $(PACKAGES)
	@mkdir -p build/layout
	VCO_GDS=build/layout/vco_magic.gds magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco.tcl </dev/null >build/layout/magic.log 2>&1
	@grep -q '^wrote build/layout/vco_magic.gds' build/layout/magic.log || { cat build/layout/magic.log; exit 1; }
	python3 layout/finish.py build/layout/vco_magic.gds $@

# magic leaves the svaricaps out, so the netlist adds them back from the drawn terminals
build/layout/vco.spice: build/layout/vco.gds layout/extract.tcl layout/netlist.py build/netlist/vco.spice
	python3 layout/netlist.py points build/layout/vco.gds build/layout/varactor_points.txt
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl </dev/null >extract.log 2>&1
	@grep -q '^extracted' build/layout/extract.log || { cat build/layout/extract.log; exit 1; }
	python3 layout/netlist.py merge build/layout/vco_magic.spice build/layout/varactor_nodes.txt \
	  build/layout/svaricap.tcl build/netlist/vco.spice $@

layout-png: build/layout/vco.gds | $(PACKAGES)
	python3 layout/plot.py build/layout/vco.gds doc/vco_layout.png

wake: build
	signoff sim signoff/talwake.toml wake --corner tt

# each block's shortest bench once at every crossing, outside CI, four runs at a time
CROSSINGS := slow_cold_bcs slow_hot fast_hot_wcs fast_hot_low fast_cold_wcs
CROSSED_BENCHES := vco array noise ifamp detector divider bias power sleep startup
.PHONY: crossed
crossed: build
	@rm -rf build/crossed && mkdir -p build/crossed
	@for bench in $(CROSSED_BENCHES); do for corner in $(CROSSINGS); do echo $$bench $$corner; done; done | \
	  xargs -P 4 -n 2 sh -c 'signoff sim benches/crossed.toml $$0 --corner $$1 --out build/crossed/$$0-$$1 \
	    >build/crossed/$$0-$$1.log 2>&1 || echo "$$0 $$1: signoff sim failed" >>build/crossed/failed.txt'
	@cat build/crossed/*.log >build/crossed/summary.txt
	@cat build/crossed/summary.txt
	@! cat build/crossed/failed.txt 2>/dev/null

# controller bench and reset test in Icarus
.PHONY: logic flow model-rates budget datasheet-plots
logic: | $(PACKAGES)
	signoff sim signoff/talwake.toml logic --out build/logic

# controller through the stock OpenROAD flow, with its slack and violations
flow: | $(PACKAGES)
	signoff sim signoff/talwake.toml flow --out build/flow

# the model's rates at tt without the lo chain run, failing on the miss rate
model-rates: | $(PACKAGES)
	rm -rf build/model-rates
	signoff sim benches/model_rates.toml rates --corner tt --samples 0 --out build/model-rates \
	  >build/model-rates.log 2>&1 || { cat build/model-rates.log; exit 1; }
	python3 benches/model_gate.py build/model-rates/spec/rates/tt/command.log

# the room for the trip at the crossings, outside CI; the table takes the locked corners from
# the last make check
budget: | $(PACKAGES)
	rm -rf build/budget
	-signoff sim benches/budget.toml budget -j $(CORES) --out build/budget >build/budget.log 2>&1
	python3 doc/budget.py build/signoff/talwake build/budget

# datasheet curves from the model and spec/values.csv of a signoff run
datasheet-plots: | $(PACKAGES)
	python3 doc/plots.py build/signoff/talwake/spec

test: $(PACKAGES)
	python3 -m pytest -q tests

# only SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on signoff/pending
# talwake takes all cores but one and the short configurations run one after another on that
# one, so no run waits for a core (note 'Crossed-corner runs starved at low priority')
CORES ?= $(shell nproc)
MAIN_JOBS := $(shell expr $(CORES) - 1 \| 1)
SHORT_CONFIGS := $(filter-out signoff/talwake.toml,$(CONFIGS))
check: build test
	@rm -f build/signoff-*.log
	@for config in $(SHORT_CONFIGS); do \
	  signoff run -j 1 $$config >build/signoff-$$(basename $$config .toml).log 2>&1; \
	done & \
	signoff run -j $(MAIN_JOBS) signoff/talwake.toml 2>&1 | tee build/signoff-talwake.log; \
	wait
	@for config in $(SHORT_CONFIGS); do cat build/signoff-$$(basename $$config .toml).log; done
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  tail -n 1 build/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || { echo "$$name: no PASS or OPEN verdict"; status=1; }; \
	done; exit $$status
