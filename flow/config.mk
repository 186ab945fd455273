FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = sar_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(ROOT_DIR)/rtl/sar_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
# The macro runs from 1.7 to 1.9 V and -20 to 85 C, and both views lie beyond that range. At
# -40 C each left this block less slack than at 100 C, by 0.3 ns of setup at ss and 1.6 V and by
# 20 ps of hold at ff and 1.95 V.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# CLOCK TREE
# At 16 MHz the tree needs no strong buffers. With the default clkbuf_16 it took 52 of the
# block's 129 uW at the typical corner, and with clkbuf_4 it takes 31 uW.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4

# TIMING REPAIR
# Timing is repaired after the SDC is read again in post_cts.tcl, so that the port budgets
# follow the registers' clock arrival. The hold margin covers the step from the flow's estimated
# parasitics to the extracted ones.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SAR_CTRL_SDC = $(SDC_FILE)
