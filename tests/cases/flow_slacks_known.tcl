# expect setup_slack_ns 0.4597 1e-6
# expect hold_slack_ns 0.1283 1e-6
source flow/reports.tcl

# Slow has the worse setup slack and fast the worse hold slack.
lassign [worst_slacks {tests/cases/flow_timing_slow.rpt tests/cases/flow_timing_fast.rpt}] setup hold
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
