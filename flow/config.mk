export DESIGN_NAME = bunstim_seq
export PLATFORM = sky130hd

# The flow runs from its own folder, so the sources are named from this file's folder.
CONFIG_DIR := $(dir $(abspath $(DESIGN_CONFIG)))
export VERILOG_FILES = $(CONFIG_DIR)../rtl/bunstim_seq.sv
export SDC_FILE = $(CONFIG_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# ss_100C_1v60 and ff_n40C_1v95 bound 0 to 70 C at 1.71 to 1.89 V.
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The flow runs beside the ngspice benches, so it is held to two threads.
export NUM_CORES ?= 2

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
