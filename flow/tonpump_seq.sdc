# tonpump_seq: 10 MHz CLK from the tile, 5 % on-chip variation, PD asynchronous
current_design tonpump_seq

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]

# ABOVE settles within the CLK-low half; CODE is static
set_input_delay  [expr 0.2 * $clk_period] -clock clk [get_ports {above code[*]}]
set_output_delay [expr 0.2 * $clk_period] -clock clk [get_ports {park run sel[*] ready}]
set_load 0.02 [all_outputs]

# PD clears every flop and closes the root clock gate without a clock
set_false_path -from [get_ports pd]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
