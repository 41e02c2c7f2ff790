current_design tiq_readout

# CLOCK
# 50 MHz tester clock
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# TESTER PORTS
# Budgets count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 8.0 [get_ports strobe]
set_input_delay {*}$outside -min 1.0 [get_ports strobe]
set_output_delay {*}$outside -max 8.0 [get_ports {sdo bubble}]
set_output_delay {*}$outside -min 0.0 [get_ports {sdo bubble}]

# The readout has no reset synchroniser, so the tester must release rst_n in step with clk.
# Its release is timed by the flops' recovery and removal checks rather than cut.
set_input_delay {*}$outside -max 8.0 [get_ports rst_n]
set_input_delay {*}$outside -min 1.0 [get_ports rst_n]

# QUANTIZER CODE
# Q1..Q7 change at any time and reach only the first synchroniser stage. Hold is cut because it
# means nothing for an asynchronous input, and setup keeps a 2 ns bound so that the skew between
# the seven bits stays well under one clock period.
set_input_delay 0.0 -clock clk [get_ports {code[*]}]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {code[*]}]
set_false_path -hold -from [get_ports {code[*]}]
