current_design wake_sequencer

# clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# en rises at any time. Only the synchroniser's first flop may catch it unresolved, as every other flop
# holds its cleared value until en_sync rises, so its paths to the clears and to the clock gate are
# bounded to a tenth of the period instead of timed against clk.
set_max_delay 10 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
