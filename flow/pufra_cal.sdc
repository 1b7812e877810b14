# pufra_cal timing: 32 MHz clock, ports facing the analog blocks
current_design pufra_cal

set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# Every output drives a kit buffer (2.4 fF for buf_4) and its wire into an analog block,
# taken as 10 fF in all.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The comparator decides as STROBE rises, one clock before DEC is sampled. We still give the
# comparator and its wire only half the period.
set_input_delay -max [expr {$period / 2}] -clock clk [get_ports dec]

# DEC holds until STROBE falls one clock after the sampling edge, when the comparator resets.
# A minimum of 0 takes no credit for that clock.
set_input_delay -min 0 -clock clk [get_ports dec]

# EN clears the enable synchroniser asynchronously and its release is synchronised inside, so it
# has no recovery or removal check against clk. A 10 ns bound still keeps its wire short.
set_max_delay 10 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# The kit buffers and the analog blocks behind every output get a quarter of the period to settle.
# They sample nothing on clk, so no hold is owed.
set_output_delay -max [expr {$period / 4}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
