# ZEBIN control logic: timing constraints
current_design zebin_ctrl

# clock at 50 MHz
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# budget a fifth of the period outside each port
# The reset's release is timed as if synchronous; its two-flop synchroniser covers one that is not.
set io_delay [expr {0.2 * $clk_period}]
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

# drive the inputs from a small buffer
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]

# load sw with a level shifter's input and rdy with a wire to the ADC
# Estimates: zebin_lvsh's input gates (7 um x 0.45 um of hv oxide, ~7 fF) plus wire.
set_load 0.015 [all_outputs]

# derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
