# ctrl timing constraints

current_design ctrl

set clock_period 20.0
set io_fraction 0.2

create_clock -name clk -period $clock_period [get_ports CLK]

set_input_delay [expr {$clock_period * $io_fraction}] -clock clk [delete_from_list [all_inputs] [get_ports CLK]]
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk [all_outputs]

# Derate cell and wire delays by 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05
