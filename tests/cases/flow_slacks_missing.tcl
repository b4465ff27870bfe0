# expect-error was not written
# expect-absent setup_slack_ns
source flow/reports.tcl

lassign [worst_slacks {tests/cases/flow_timing_slow.rpt tests/cases/flow_timing_absent.rpt}] setup hold
puts "setup_slack_ns = $setup"
