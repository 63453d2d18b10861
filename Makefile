# bunstim build, simulation and checks

SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/bunstim.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Leaves in the tree; the configuration's [library] lists the same cells.
LEAVES := $(basename $(notdir $(wildcard xschem/bunstim_*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

ANALOG_BENCHES := dac_high dac_low dac_adjust balance balance_low opamp_ac thresholds chain_power \
	classify channel converge_p85 converge_m65 idle
CORNERS := tt ss_cold ff_hot

.PHONY: all netlist rtl layout pex layout_plot logic flow unit typ corners mc model datasheet crossings records test check clean
.DELETE_ON_ERROR:

all: netlist

# NETLISTS
# One xschem at a time with its undo in memory, since parallel starts can cut a netlist short.
# A drawn block's bench runs its schematic beside its extraction, so it gets a renamed copy.
COMPARED := bunstim_hbridge bunstim_comparator
SCHEMATIC_COPIES := $(COMPARED:%=build/netlist/%_schematic.spice)

netlist: $(NETLISTS) $(SCHEMATIC_COPIES) rtl

build/netlist/%_schematic.spice: build/netlist/%.spice
	sed -e 's/^\.subckt $* /.subckt $*_schematic /' $< >$@
	@grep -q '^\.subckt $*_schematic ' $@ || { echo "no renamed subcircuit in $@"; rm -f $@; exit 1; }

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "netlist of $* has no complete subcircuit"; rm -f $@; exit 1; }

.NOTPARALLEL:

# SEQUENCER
# The channel benches run the sequencer in Verilator through d_cosim, built by ngspice's own
# vlnggen script from the scripts folder beside spinit. vlnggen reads only files named .v.
NGSPICE_SHARE := $(abspath $(dir $(realpath $(shell command -v ngspice)))../share/ngspice)
VLNGGEN := $(NGSPICE_SHARE)/scripts/vlnggen

rtl: build/vl/bunstim_seq_vl.so

build/vl/bunstim_seq_vl.so: rtl/bunstim_seq_cosim.sv rtl/bunstim_seq.sv
	@test -f $(VLNGGEN) || { echo "vlnggen not found in $(NGSPICE_SHARE)/scripts"; exit 1; }
	rm -rf build/vl
	@mkdir -p build/vl
	cp rtl/bunstim_seq_cosim.sv build/vl/bunstim_seq_vl.v
	cp rtl/bunstim_seq.sv build/vl/bunstim_seq.v
	cd build/vl && ngspice -b $(VLNGGEN) +systemverilogext+v bunstim_seq_vl.v bunstim_seq.v >vlnggen.log 2>&1
	@test -f $@ || { cat build/vl/vlnggen.log; echo "vlnggen wrote no $@"; exit 1; }

# The testbench includes the sequencer before the mode as its reference, by a path from the root.
build/logic/bunstim_seq_tb.vvp: rtl/bunstim_seq.sv tests/logic/bunstim_seq_tb.sv tests/logic/bunstim_seq_reference.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ rtl/bunstim_seq.sv tests/logic/bunstim_seq_tb.sv

logic: build/logic/bunstim_seq_tb.vvp
	vvp -n $<

# SEQUENCER LAYOUT
# The stock flow runs from a clean folder, so no figure comes from an older netlist. Its
# output goes to logs, so that only the figures reach the bench. Each corner's own slack is
# then read again with that corner's Liberty alone.
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/bunstim_seq/base
FLOW_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

flow:
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath $(FLOW_WORK)) \
	  >$(FLOW_WORK)/flow.log 2>&1 || { tail -n 30 $(FLOW_WORK)/flow.log; exit 1; }
	$(PYTHON) tools/flow_figures.py $(FLOW_WORK)
	env FLOW_RESULTS=$(FLOW_RESULTS) FLOW_CORNER=slow FLOW_LIBERTY=$(FLOW_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib \
	  openroad -exit -no_init -threads 1 flow/corner_slack.tcl >$(FLOW_WORK)/slack_slow.log 2>&1 \
	  || { cat $(FLOW_WORK)/slack_slow.log; exit 1; }
	@grep '^[a-z_]* = ' $(FLOW_WORK)/slack_slow.log
	env FLOW_RESULTS=$(FLOW_RESULTS) FLOW_CORNER=fast FLOW_LIBERTY=$(FLOW_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib \
	  openroad -exit -no_init -threads 1 flow/corner_slack.tcl >$(FLOW_WORK)/slack_fast.log 2>&1 \
	  || { cat $(FLOW_WORK)/slack_fast.log; exit 1; }
	@grep '^[a-z_]* = ' $(FLOW_WORK)/slack_fast.log

# SIMULATION
typ: netlist layout
	signoff sim $(CONFIG) channel --corner tt
	$(PYTHON) tools/plot_channel.py build/signoff/bunstim.sim.channel/spec/channel/tt/cycles.txt build/typ/channel_tt.png
	@echo "plot: build/typ/channel_tt.png"

corners: netlist layout
	set -e; for bench in $(ANALOG_BENCHES); do for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) $$bench --corner $$corner; done; done

mc: netlist layout
	signoff sim $(CONFIG) balance --corner tt --samples 20
	signoff sim $(CONFIG) balance_low --corner tt --samples 20
	signoff sim $(CONFIG) thresholds --corner tt --samples 30
	signoff sim $(CONFIG) dac_high --corner tt --samples 20

# MODEL
# The cycle model at typical from the model bench's parameters at tt, which it makes first
# if no run has left them. RES is the starting residual in the specification's units (85m).
RES ?= 0
MODEL_PARAMS = $(firstword $(wildcard build/signoff/bunstim/spec/model/tt/params.json build/model/sim/spec/model/tt/params.json))

model: netlist layout
	@params='$(MODEL_PARAMS)'; \
	if [ -z "$$params" ]; then \
	  signoff sim $(CONFIG) model --corner tt --out build/model/sim || exit 1; \
	  params=build/model/sim/spec/model/tt/params.json; \
	fi; \
	echo "parameters: $$params"; \
	$(PYTHON) model/bunstim_model.py $$params --residual=$(RES)

# The datasheet is written from the last whole signoff runs, which it makes first if none has run.
datasheet:
	@( for config in $(CONFIGS); do test -f build/signoff/$$(basename $$config .toml)/report.json || exit 1; done ) || $(MAKE) check
	$(PYTHON) tools/datasheet.py --runs build/signoff --out doc

# Each block's shortest bench once at the crossings of the specification's ranges
CROSSINGS_CONFIG := signoff/crossings/bunstim_crossings.toml
CROSSINGS := ff_hot_low,ss_cold_passives_low,ff_hot_passives_high
CROSSING_BENCHES := dac_high dac_low dac_adjust balance opamp_ac chain_power thresholds classify

crossings: netlist layout
	set -e; for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(CROSSINGS_CONFIG) $$bench --corner $(CROSSINGS) --samples 0; done

# Recorded runs: reset, EN low, classification in the low range and after a code 111 pulse,
# the supply ramps, the subtractor's settling and the probe source alone, at every corner
records: netlist layout
	set -e; for bench in reset_hold en_drop classify_low classify_111 vhv_ramp vdda_ramp subtractor_settle probe_cell; do for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) $$bench --corner $$corner; done; done
	set -e; for corner in $(CORNERS); do \
	  signoff sim signoff/bunstim_comparator.toml comparator_layout_windows --corner $$corner; done

# LAYOUT
# Every block with a Magic script is drawn, checked and extracted. Magic reads the script from
# a closed stdin, so a Tcl error ends the run without a GDS.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(basename $(notdir $(wildcard layout/bunstim_*.tcl)))
GDS := $(DRAWN:%=build/layout/%.gds)
PEX_BENCHES := dac_high balance_low thresholds

layout: $(GDS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	@grep '^source wiring\|^  [lwm][a-z]* \|^layout: ' build/layout/$*.log || true
	@test -s $@ || { tail -n 20 build/layout/$*.log; echo "magic wrote no $@"; exit 1; }

# DRC and LVS of each drawn block, its extraction, then the channel benches that read them
pex: netlist layout
	set -e; for cell in $(DRAWN); do \
	  signoff run signoff/$$cell.toml --only drc,lvs; \
	  signoff extract signoff/$$cell.toml; done
	set -e; for bench in $(PEX_BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples 0; done

# The pictures are committed beside the README.
layout_plot: layout
	set -e; for cell in $(DRAWN); do $(PYTHON) tools/plot_layout.py build/layout/$$cell.gds doc/$$cell.png; done

# TESTS
unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# Every configuration is run whole; only PASS or OPEN (all failures pending) lets the test pass.
# The drawn blocks' own configurations are short, so they run beside the channel's on two
# cores each and fill the cores that its last runs and faults leave idle.
check: netlist layout
	@mkdir -p build
	@for config in $(filter-out $(CONFIG),$(CONFIGS)); do \
	  signoff run $$config -j 2 >build/$$(basename $$config .toml).signoff.log 2>&1 & \
	done; \
	signoff run $(CONFIG) 2>&1 | tee build/$$(basename $(CONFIG) .toml).signoff.log; \
	wait; \
	status=0; for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  test "$$config" = "$(CONFIG)" || cat $$log; \
	  verdict=$$(tail -n 1 $$log); \
	  case "$$verdict" in "SIGNOFF PASS"|"SIGNOFF PASS "*|"SIGNOFF OPEN "*) echo "$$config: $$verdict";; \
	    *) echo "$$config: not signed off or open: $$verdict"; status=1;; esac; \
	done; exit $$status

test: unit logic check

clean:
	rm -rf build
