current_design trim_search

create_clock -name reference -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks reference]
set_clock_uncertainty -hold 0.05 [get_clocks reference]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# tester ports, timed from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival reference]
set tester_inputs [get_ports {start target[*]}]
set_input_delay {*}$outside -max 20 $tester_inputs
set_input_delay {*}$outside -min 0 $tester_inputs
set_output_delay {*}$outside -max 20 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# osc runs free against the reference and reaches only the first flop of its synchroniser,
# so it keeps a bound on its wire delay and has no hold check
set_max_delay 5 -ignore_clock_latency -from [get_ports osc]
set_false_path -hold -from [get_ports osc]

# rst_n asserts at any time and its release is retimed by two flops of the reset synchroniser,
# so it is bounded as osc is
set_max_delay 5 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
