# CLOCK
# The multiplier has no register, so its ports are timed against a virtual clock
set clk_period 5.0
create_clock -name vclk -period $clk_period

# INPUTS
set_input_delay 1.0 -clock vclk [all_inputs]
set_input_transition 0.1 [all_inputs]

# OUTPUTS
set_output_delay 1.0 -clock vclk [all_outputs]
set_load 0.01 [all_outputs]
