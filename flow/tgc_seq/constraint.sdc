current_design tgc_seq

# 40 MHz, the echo bench's clock
create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# 5% on cells and nets, both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port delays count from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# rst_n and n_step come from logic on clk; rst_n keeps its recovery and removal checks
set synchronous [get_ports {rst_n n_step[*]}]
set_input_delay {*}$outside -max 5.0 $synchronous
set_input_delay {*}$outside -min 0.5 $synchronous
set_output_delay {*}$outside -max 5.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# fire has no timing relation to clk and reaches only the first synchroniser flop, so only its wire is
# bounded (from the port, without clock latency) and it has no hold check
set_input_delay 0.0 -clock clk [get_ports fire]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports fire]
set_false_path -hold -from [get_ports fire]
