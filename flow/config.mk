# grus_wake_ctrl on sky130hd, read by the stock OpenROAD-flow-scripts Makefile
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = grus_wake_ctrl
export DESIGN_NICKNAME = grus_wake_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/grus_wake_ctrl.sv $(FLOW_DIR)/../rtl/refresh_seq.sv \
                            $(FLOW_DIR)/../rtl/trim_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/grus_wake_ctrl.sdc

# No half or full adders: extract_fa also finds them in comparators, and a half adder whose sum
# is unused leaves a net with no load and no parasitics, which the timing sessions refuse
export ADDER_MAP_FILE =

# The SDC is in ns, and ORFS would otherwise hand ABC its 100 as picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 100000
export ABC_AREA               = 1

# Floorplan
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 73.44

# Repair at both corners
SKY130_HD_LIB         = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Timing repair after the tree is built, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export CTRL_SDC               = $(SDC_FILE)
