# Sequencer constraints, 100 MHz
set period 10.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# PD is asynchronous to the clock, so its release keeps a bound but no hold check. Only the
# synchroniser's first flop can go metastable, since EN holds the counter for two clocks.
set_max_delay -ignore_clock_latency [expr {0.5 * $period}] -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
