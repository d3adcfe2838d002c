export DESIGN_NAME = scan_sequencer
export DESIGN_NICKNAME = scan_sequencer
export PLATFORM = sky130hd

here := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(here)/../rtl/scan_sequencer.sv
export SDC_FILE = $(here)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# repair against both timing corners, not the typical library alone
lib_dir = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export NUM_CORES = 2
