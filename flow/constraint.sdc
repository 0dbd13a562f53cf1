# Test controller constraints
current_design lonchop_tctl

# Shift clock, 10 MHz
create_clock -name tsck -period 100.0 [get_ports tsck]

# Jitter of the tester clock margins setup only. Hold is judged on one edge,
# where the propagated tree gives the skew.
set_clock_uncertainty -setup 1.0 [get_clocks tsck]
set_clock_uncertainty -hold 0.05 [get_clocks tsck]

# Tester inputs, 2 ns edges
set_input_transition 2.0 [all_inputs]

# TSDI changes on the falling edge at the tester. RST_N is taken to be
# released with TSCK low as well, so recovery and removal are timed against
# the same edge. The 10 ns allows for tester skew.
set_input_delay -clock tsck -clock_fall -max 10.0 [get_ports {tsdi rst_n}]
set_input_delay -clock tsck -clock_fall -min -10.0 [get_ports {tsdi rst_n}]

# Static controls into the analog part
set_load 0.02 [all_outputs]
set_output_delay -clock tsck -max 20.0 [all_outputs]
set_output_delay -clock tsck -min 0.0 [all_outputs]

# Sign-off derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Propagated clocks once the tree exists
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
