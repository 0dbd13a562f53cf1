# Routed controller timing at one corner

# Load the routed block
read_liberty $::env(TCTL_LIB)
read_verilog $::env(TCTL_NETLIST)
link_design lonchop_tctl
read_spef $::env(TCTL_SPEF)

# Constrain with propagated clocks and the sign-off derate
set ::clock_tree_built 1
read_sdc $::env(TCTL_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst paths, then the figures
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators
set corner $::env(TCTL_CORNER_NAME)
check_setup -verbose
puts "setup_slack_${corner}_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_${corner}_ns = [format %.4f [worst_slack -min]]"
