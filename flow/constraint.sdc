current_design malor_range_ctrl

set clock_period 100.0
set io_fraction 0.2

create_clock -name clk -period $clock_period [get_ports clk]

# The flags, the mode and the pin are asynchronous to clk and enter through the synchronisers, and range drives
# the front end's range pin. A fifth of the period on each side keeps those paths short all the same.
set_input_delay [expr {$clock_period * $io_fraction}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
