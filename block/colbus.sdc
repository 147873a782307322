# Constraints of the colbus block: one clock, inputs and outputs timed against it.
set clk_period 2.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay 0.4 -clock clk $inputs
set_output_delay 0.4 -clock clk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
