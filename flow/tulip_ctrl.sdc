# tulip_ctrl constraints

current_design tulip_ctrl

# Virtual clock
# en and hp are static mode pins with no clock at the macro, so the period is
# only a sanity bound on the decoder's delay.
set clk_period 20.0
create_clock -name vclk -period $clk_period

# Port budgets
# The late budgets take 30 percent of the period on each side. The early
# budgets are zero, so the hold slack is the decoder's own shortest delay.
set_input_delay -max [expr {0.3 * $clk_period}] -clock vclk [all_inputs]
set_input_delay -min 0 -clock vclk [all_inputs]
set_output_delay -max [expr {0.3 * $clk_period}] -clock vclk [all_outputs]
set_output_delay -min 0 -clock vclk [all_outputs]

# Drive and load
# on_n, the heaviest output, reaches 11 um of switch gate across the bias,
# cascode, pre-driver and core blocks. 0.1 pF covers those gates and the wire.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.1 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
