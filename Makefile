# bunstim build, simulation and checks

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := bunstim_hbridge bunstim_array bunstim_dac bunstim_opamp bunstim_diffnet bunstim_ladder bunstim_comparator
CONFIG := signoff/bunstim.toml
CORNER ?= tt

SCHEMATICS := $(LEAVES:%=xschem/%.sch)
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist schematics rtl typ corners mc test clean
.DELETE_ON_ERROR:

all: netlist

# SCHEMATICS
schematics: $(SCHEMATICS)

xschem/%.sch: xschem/%.list tools/list2sch.py
	$(PYTHON) tools/list2sch.py $< $@

# NETLISTS
# One xschem at a time, with its undo kept in memory: parallel starts can cut a netlist short.
netlist: $(NETLISTS) rtl

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $< >build/netlist/$*.log 2>&1
	grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "netlist of $* has no complete subcircuit"; rm -f $@; exit 1; }

.NOTPARALLEL: $(NETLISTS)

clean:
	rm -rf build
