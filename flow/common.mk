# CORNERS
# VDDL spans 1.62 to 1.98 V and -40 to 125 C. The kit stops at 100 C and has no 1.62 or 1.98 V view.
# At 1.60 V the cold ss view is the slower one for most cells (temperature inversion), and at 1.95 V
# the cold ff view is the faster one for most cells, flops and buffers included.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# TIMING REPAIR
# Repair after the tree runs from post_cts.tcl, with the SDC sourced again so that the port
# budgets follow the built tree. SDC_FILE is unset by then, hence the second name.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export TIMING_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(FLOW_CONFIG_DIR)/post_cts.tcl
