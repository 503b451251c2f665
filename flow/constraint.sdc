# ------------------------------------------------------------------
# constraint.sdc  timing constraints of the sequencer
# ------------------------------------------------------------------

source /opt/signoff/sdc.tcl

current_design sequencer

# Clock
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]

# Drivers and loads
# The outputs drive the sample-and-hold and injection cells over short
# wires, taken as 20 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# Port budgets
# trig, test_en and rst_n are asynchronous and end on synchronisers, and
# hold_dly is static. They are still given the budgets of a synchronous
# input, so that their wires stay short and their first flops keep a
# hold check. The budgets count from the registers' mean clock arrival
# once the tree is built.
set outside [at_mean_arrival clk]
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_input_delay  {*}$outside -max 20.0 $inputs
set_input_delay  {*}$outside -min  1.0 $inputs
set_output_delay {*}$outside -max 20.0 $outputs
set_output_delay {*}$outside -min  0.0 $outputs
