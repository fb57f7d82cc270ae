current_design tgc_seq
create_clock -name clk -period 25.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2500 clk
set_propagated_clock [get_clocks {clk}]
set_load -pin_load 0.0100 [get_ports {code[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
