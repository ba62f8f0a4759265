current_design lock_detect

# clk_ref is at most 5.5 MHz and vco_clk reaches about 13.5 MHz; both constrained with margin
create_clock -name clk_ref -period 125.0 [get_ports clk_ref]
create_clock -name vco_clk -period 50.0 [get_ports vco_clk]
set_clock_uncertainty -setup 0.5 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]

# the gray count crosses into clk_ref through two flops, so the clocks are unrelated
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks vco_clk]

# rst_n is asynchronous and meets both reset synchronisers
set_false_path -from [get_ports rst_n]

set_input_transition 1.0 [all_inputs]
set_output_delay 25.0 -clock clk_ref [get_ports lock]
set_load 0.02 [get_ports lock]

# 5 % derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
