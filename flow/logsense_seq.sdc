# Timing constraints of the sequencer logsense_seq

current_design logsense_seq

# bench clock, timed at 20 ns
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The requests come from the ADC controller's registers on the same clock. A zero minimum delay leaves
# any hold margin to this block.
set request_inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $request_inputs
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $request_inputs
set_input_delay -clock clk -min 0.0 $request_inputs

# bias_en and mode drive the kit buffers ahead of the bias, valid the ADC controller
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
