export DESIGN_NAME = wake_sequencer
export PLATFORM = sky130hd

SEQUENCER_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/wake_sequencer.sv
export SDC_FILE = $(SEQUENCER_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slowest and fastest flip-flops of the kit's corner libraries
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# abc maps against the slow library, where stacked gates cost most; override is needed because
# the platform sets LIB_FILES after this file
override export LIB_FILES = $(SLOW_LIB_FILES)

export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.4

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

export POST_FINAL_REPORT_TCL = $(SEQUENCER_ROOT)/flow/corner_slack.tcl
