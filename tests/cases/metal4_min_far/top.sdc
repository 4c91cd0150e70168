# metal4_min_far. Written by `wisket nets` from case.toml; do not edit.
create_clock -name clk -period 10 [get_ports clk]
create_clock -name aggressor_clk -period 10 [get_ports aggressor_clk]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports {clk aggressor_clk}]]
set_input_transition 0.0966 [all_inputs]
set_propagated_clock [all_clocks]
