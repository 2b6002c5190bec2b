current_design tafmon_trim

# tester clock, 1 MHz at most
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# tester strobes
set_output_delay -max 200 -clock clk [get_ports {fuse_code[*] done}]
set_output_delay -min 0 -clock clk [get_ports {fuse_code[*] done}]

# trim moves the divider's tap, which is given 16 cycles to settle, so it has
# a bound and no hold check in place of an output delay
set_max_delay 20 -ignore_clock_latency -to [get_ports {trim[*]}]
set_false_path -hold -to [get_ports {trim[*]}]

# vdd_ok enters through the two-flop synchroniser, and the resets and the mode
# pin reach the reset synchroniser's clear; all of them change with no
# relation to clk, so they keep a bound on their wires and no hold check
set asynchronous [get_ports {vdd_ok test_rst_n rst_n test_mode}]
set_max_delay 10 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# fuse bits are blown at test and never change while the logic runs
set_false_path -from [get_ports {fuse[*]}]
