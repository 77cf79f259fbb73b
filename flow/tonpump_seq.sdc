# tonpump_seq: 10 MHz CLK from the tile, 5 % on-chip variation, PD asynchronous
current_design tonpump_seq

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]

# ABOVE settles within the CLK-low half; CODE and BANK are static
set_input_delay  [expr 0.2 * $clk_period] -clock clk [get_ports {above code[*] bank}]
set_output_delay [expr 0.2 * $clk_period] -clock clk [get_ports {park run sel[*] ready}]

# BANKEN (from the `joined` flop, taken at CLK rising) goes to clkgen, whose L1B latch takes it beside EN and
# closes at CLK falling: it must settle within the CLK-high half. Captured at CLK falling with the latch's setup
# as the margin: a rising BANK was taken 1 ns before CLK fell and missed 0.5 ns before, at slow (clkgen alone,
# 0.2 ns edges), so 2 ns. Its hold is the latch's closing after CLK falls, half a cycle from any BANKEN change.
set banken_setup 2.0
set_output_delay $banken_setup -clock clk -clock_fall [get_ports banken]
set_load 0.02 [all_outputs]

# PD clears every flop and closes the root clock gate without a clock
set_false_path -from [get_ports pd]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The root clock gate's enable: `stopped` (taken on CLK falling) must reach the gate's pin within the CLK-low
# half and not before CLK has fallen. OpenSTA infers no gating check on that pin, so the bound is explicit, from
# the flop that drives net `stopped` to the gate's inputs other than CLK's (only its own pin has a path).
# OpenSTA warns that those pins are no valid endpoints (STA-1551) and still times them as internal path
# endpoints: seqflow's report holds the check at slow and fast, or the bench fails.
set clock_pin [get_pins -of_objects [get_nets clk] -filter "direction == input"]
set enable_flop [get_cells -of_objects [get_pins -of_objects [get_nets stopped] -filter "direction == output"]]
if {[llength $clock_pin] != 1 || [llength $enable_flop] != 1} {
  error "tonpump_seq.sdc: expected one gate on clk and one flop on stopped"
}
set gate_enable {}
foreach pin [get_pins -of_objects [get_cells -of_objects $clock_pin] -filter "direction == input"] {
  if {$pin ne $clock_pin} { lappend gate_enable $pin }
}
set_max_delay [expr 0.5 * $clk_period] -from $enable_flop -to $gate_enable
set_min_delay 0 -from $enable_flop -to $gate_enable
