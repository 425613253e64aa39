# lecto_selftest on sky130hd: the OpenROAD-flow-scripts design configuration.
# Run from the project's root by `make flow` (flow/run.sh): the flow's Makefile from $FLOW_HOME, this
# file as DESIGN_CONFIG, and every output under build/flow (WORK_HOME), none in $FLOW_HOME.
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = lecto_selftest
export DESIGN_NICKNAME = lecto_selftest
export PLATFORM = sky130hd

# SystemVerilog (typedef enum, always_ff, a generate-time $error) through Yosys's built-in
# read_slang; the sequencer's default parameters are the specification's windows at 100 kHz.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(ROOT_DIR)/rtl/lecto_selftest.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# Timing at the kit's slow and fast corners, both repaired by the flow. The column runs at 1.62 to
# 1.98 V and 0 to 70 C; the nearest sky130_fd_sc_hd views that bracket it are ss at 1.60 V, 100 C
# (slower than any point of that range) and ff at 1.95 V, -40 C (the fastest view the kit has; the
# 30 mV to 1.98 V that it lacks is covered by the hold margin below).
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold is repaired to 0.1 ns of slack at each corner, so the routed design keeps a margin after
# the final parasitics; setup has 10 us to spare and needs none.
export HOLD_SLACK_MARGIN = 0.1

# About 75 flip-flops and 200 gates: a small core at a low utilisation routes at once.
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# After the final report: each corner's own worst setup and hold slack (the flow's metrics give
# only the worst of both), in reports/.../6_corner_slack.rpt.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_slack.tcl
