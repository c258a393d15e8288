# vq_trim_search constraints
current_design vq_trim_search

# clk is the 250 MHz refresh clock of PH1 and PH2, so that one cycle counts
# one refresh of the settle wait
set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port delays from the clock's mean arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set synchronous [get_ports {rst_n start}]
set_input_delay {*}$outside -max 1.2 $synchronous
set_input_delay {*}$outside -min 0.2 $synchronous
set_output_delay {*}$outside -max 1.2 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# D comes from the comparators, not from clk, and lands on the first
# synchroniser stage only. Its input delay only keeps it constrained, and the
# bound below replaces the clock's, with no hold check.
set comparators [get_ports {d[*]}]
set_input_delay {*}$outside 0.0 $comparators
set_max_delay 2.0 -ignore_clock_latency -from $comparators
set_false_path -hold -from $comparators
