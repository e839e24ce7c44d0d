current_design rfsw_seq

# 100 MHz
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# pd and sel_tx from the frame controller's flops, rst_n released on an edge too
set_input_delay -clock clk 2.0 [get_ports {pd sel_tx rst_n}]
# arm_ok is asynchronous (a comparator's output into a two-flop synchroniser), timed as the
# other inputs so that the first flop's path has a bound
set_input_delay -clock clk 2.0 [get_ports arm_ok]
set_input_transition 0.05 [all_inputs]

# bias lines into the arms' resistors, idle to the clock controller
set_output_delay -clock clk 2.0 [all_outputs]
set_load 0.05 [all_outputs]
