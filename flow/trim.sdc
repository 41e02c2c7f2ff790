current_design tiq_trim

# CLOCK
# 10 MHz host serial clock. The code is loaded once after power-up, so a common serial-port rate
# is used rather than the tester's 50 MHz, and the host needs no fast port.
create_clock -name clk -period 100.0 [get_ports clk]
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

# HOST PORTS
# Budgets count from the mean clock arrival at the registers once the tree is built. The host
# changes tdi and tload on the falling edge of its clock, 50 ns after the rising one, and its port
# may add 20 ns. The 1 ns minimum also covers a host that drives on the rising edge.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 70.0 [get_ports {tdi tload}]
set_input_delay {*}$outside -min 1.0 [get_ports {tdi tload}]
set_output_delay {*}$outside -max 20.0 [get_ports tdo]
set_output_delay {*}$outside -min 0.0 [get_ports tdo]

# The register has no reset synchroniser, so the host must release trim_rst_n in step with clk,
# as it drives tdi. Its release is timed by the flops' recovery and removal checks rather than cut.
set_input_delay {*}$outside -max 70.0 [get_ports trim_rst_n]
set_input_delay {*}$outside -min 1.0 [get_ports trim_rst_n]

# TRIM LINES
# trim and trimmed drive the bank's switches and the shifters' clear, which have no clock. They
# are given half a period, so that every line has settled before the host's next edge.
set_output_delay {*}$outside -max 50.0 [get_ports {trim[*] trimmed}]
set_output_delay {*}$outside -min 0.0 [get_ports {trim[*] trimmed}]
