current_design tgc_seq
create_clock -name clk -period 25.0000 [get_ports {clk}]
set_timing_derate -early 0.9800
set_timing_derate -late 1.0200
