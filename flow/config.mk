# amp_cal on sky130hd

export DESIGN_NAME = amp_cal
export PLATFORM = sky130hd

# Sources
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES ?= $(abspath $(FLOW_DIR)/../rtl/amp_cal.sv)
export SDC_FILE = $(FLOW_DIR)/amp_cal.sdc

# Yosys reads the SystemVerilog with its built-in slang frontend. Its own read_verilog -sv takes this file too.
export SYNTH_HDL_FRONTEND = slang

# Timing corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# Fix the die rather than derive it from utilisation, so the core holds a few met4 and met5 power straps.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

# Repeatable runs
export NUM_CORES = 1
export OR_SEED = 7
