# Arran controller constraints

current_design arran_sar

# Clock for the 2 MS/s mode
set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_input_transition 0.5 [all_inputs]
set_load 0.01 [all_outputs]

# Use the tree's own latency once it is built
# The flow reads this file again after the tree is built, for the repair there.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate every path by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Comparator decision
# The latch fires on the rising edge and its output is taken on the next falling edge, so
# cmp is given the comparator's decision time after the rising edge.
# Its hold check falls on the previous falling edge, so it bounds nothing. cmp is safe after
# the capturing edge because the latch's SR stage holds it until the next strobe.
set_input_delay -max 10.0 -clock clk [get_ports cmp]
set_input_delay -min 0.0 -clock clk [get_ports cmp]

# Asynchronous inputs
# PD and RST_N assert the synchronisers' asynchronous set and reset and are released through
# them, so no path from either port is timed.
set_false_path -from [get_ports {pd rst_n}]

# Analog and host outputs
# The registers change on the falling edge, and the array must settle before the next rising
# edge strobes the latch. Every output must settle within 3 ns of the falling edge.
set switch_budget 3.0
set outputs [get_ports {hold strobe_en bits[*] code[*] drdy}]
set_output_delay -max [expr {$period / 2.0 - $switch_budget}] -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs
