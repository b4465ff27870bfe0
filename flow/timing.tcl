read_liberty $::env(CAL_LIB)
read_verilog $::env(CAL_NETLIST)
link_design sinzero_cal
read_spef $::env(CAL_SPEF)

# The port budgets count from the built tree, and set_load in the SDC is only timed right once
# the SPEF has been read after it.
set ::clock_tree_built 1
read_sdc $::env(CAL_SDC)
read_spef $::env(CAL_SPEF)

puts "== check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "== end check_setup"

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
puts "== setup"
report_worst_slack -max -digits 4
puts "== hold"
report_worst_slack -min -digits 4
puts "== end"
