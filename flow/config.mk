PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = engine
# results stay under one name whichever top is built
export DESIGN_NICKNAME = engine
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# At 1.60 V the cold library is the slower one, and at 1.95 V the cold one is the faster at the
# small loads of hold paths. Both corners are timed together in every step after synthesis.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# the flow repairs on estimated parasitics, and the final report reads extracted ones
export HOLD_SLACK_MARGIN = 0.1

# A denser die routes faster, because pin access and detailed routing take most of the run.
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.65

export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corners.tcl
