# Ledtrim calibration logic constraints

source /opt/signoff/sdc.tcl

set period 200.0

# Clock REF at 5 MHz
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Drive and load the ports
# The analog core puts 10 fF to 20 fF of wiring on each logic line, and its switch gates add to that.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.03 [all_outputs]

# Derate cells and nets
# OpenSTA takes one of -early and -late in each command.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budget the ports
# A fifth of the period is left outside for the wiring and buffers of the analog core. CMP gets
# 60 ns because the comparator may take 50 ns to decide after STROBE.
set outside [at_mean_arrival clk]
set port_budget [expr {0.2 * $period}]
set_input_delay {*}$outside -max $port_budget [get_ports rstn]
set_input_delay {*}$outside -max 60.0 [get_ports cmp]
set_input_delay {*}$outside -min 0.0 [get_ports {rstn cmp}]
set_output_delay {*}$outside -max $port_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
