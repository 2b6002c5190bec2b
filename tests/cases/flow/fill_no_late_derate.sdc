current_design tafmon_trim
create_clock -name clk -period 1000.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 [get_clocks {clk}]
set_timing_derate -early 0.9500
