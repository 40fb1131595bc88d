# ALU output block: constraints

set clock_period 5.0
set io_share 0.2

create_clock -name clk -period $clock_period [get_ports clk]
set_input_delay [expr {$clock_period * $io_share}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {$clock_period * $io_share}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
