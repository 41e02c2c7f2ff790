FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# DESIGN
export DESIGN_NAME = tiq_readout
export DESIGN_NICKNAME = tiq_readout
export PLATFORM = sky130hd
export VERILOG_FILES = $(abspath $(FLOW_CONFIG_DIR)/../rtl/tiq_readout.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 20000

# FLOORPLAN
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4

include $(FLOW_CONFIG_DIR)/common.mk
