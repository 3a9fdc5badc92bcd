current_design sequencer

set clk_period 7.8125
create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {pd por}]
set_load 0.01 [all_outputs]

# outputs settle in the high half of clk, before the dac taps move on the falling edge
set_output_delay [expr {0.5 * $clk_period}] -clock clk [all_outputs]

# asynchronous clears whose release the synchronizer retimes, so only their delay is bounded
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {pd por}]
set_false_path -hold -from [get_ports {pd por}]
