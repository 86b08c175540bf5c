# Enable sequencer at 25 MHz
current_design emedac_sequencer

set clk_period 40.0
create_clock -name clk -period $clk_period [get_ports clk]

# The inputs come from the display controller's registers on the same clock,
# and en drives the channel's level shifter. Each side is given at most 20%
# and at least 5% of the period.
set io_max_share 0.20
set io_min_share 0.05

# The reset may be asserted at any time, but its release must come on the
# clock, so recovery and removal are timed like the other inputs.
set inputs [all_inputs -no_clocks]
set_input_delay -max [expr {$clk_period * $io_max_share}] -clock clk $inputs
set_input_delay -min [expr {$clk_period * $io_min_share}] -clock clk $inputs
set_output_delay -max [expr {$clk_period * $io_max_share}] -clock clk [all_outputs]
set_output_delay -min [expr {$clk_period * $io_min_share}] -clock clk [all_outputs]
