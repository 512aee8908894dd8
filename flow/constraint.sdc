# avelo_ctrl: clk at 20 MHz, its greatest frequency; 5% derate on every delay
current_design avelo_ctrl

set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]

# range_req and bias_ok are synchronised inside and rst_n is asynchronous: each is given a fifth
# of the period, as the outputs are
set_input_delay [expr {$clk_period * 0.2}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * 0.2}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
