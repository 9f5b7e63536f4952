# OpenROAD flow of ft_logic

export DESIGN_NAME = ft_logic
export PLATFORM = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# sources
export VERILOG_FILES = $(wildcard $(PROJECT_DIR)/rtl/ft_*.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# synthesis
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# corners
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export TNS_END_PERCENT = 100

# routing
export OR_SEED = 1

# reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
