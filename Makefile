PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lna mixer vco divider ifamp detector bias power
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/cosim/talwake_ctrl.so
RTL := rtl/talwake_ctrl.sv rtl/talwake_ctrl_cosim.sv

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build netlist cosim wake test check
all: build wake

build: netlist cosim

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

wake: build
	signoff sim signoff/talwake.toml wake --corner tt

test:
	python3 -m pytest -q tests

# only SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on signoff/pending
check: build test
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config 2>&1 | tee build/signoff-$$name.log; \
	  tail -n 1 build/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || exit 1; \
	done
