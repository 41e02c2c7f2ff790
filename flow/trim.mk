FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# DESIGN
export DESIGN_NAME = tiq_trim
export DESIGN_NICKNAME = tiq_trim
export PLATFORM = sky130hd
export VERILOG_FILES = $(abspath $(FLOW_CONFIG_DIR)/../rtl/tiq_trim.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_CONFIG_DIR)/trim.sdc
export ABC_CLOCK_PERIOD_IN_PS = 100000

# FLOORPLAN
# 271 flops with their load multiplexers come to about 10,000 um2, and 171 pins sit on the edge.
export DIE_AREA = 0 0 170 170
export CORE_AREA = 5.52 5.44 164.68 163.2

include $(FLOW_CONFIG_DIR)/common.mk

# CLOCK TREE
# CTS is run without dummy loads. On this register it placed 24 of them, whose outputs drive no
# net, so the SPEF leaves them unannotated and slack.tcl stops the run.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load
