# The 10 MHz test clock arrives as GCLK, the other inputs come from the tester and the analog part
current_design freq_counter

set period 100.0
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

set data_inputs [list rst_n tm sqa {win_lo[*]} {win_hi[*]}]
set_input_delay $io_delay -clock clk [get_ports $data_inputs]
set_input_transition 1.0 [get_ports $data_inputs]
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# 5 % on every delay, late paths slower and early ones faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95
