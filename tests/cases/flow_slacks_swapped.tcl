# expect setup_slack_ns 0.4597 1e-6
# expect hold_slack_ns 0.1283 1e-6
source flow/reports.tcl

lassign [worst_slacks {tests/cases/flow_timing_fast.rpt tests/cases/flow_timing_slow.rpt}] setup hold
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
