# expect setup_slack_ns -0.2505 1e-6
# expect hold_slack_ns -0.0312 1e-6
source flow/reports.tcl

# FAILING CORNER
set text [read_text tests/cases/flow_timing_fast.rpt]
set text [string map {"max 0.6597" "max -0.2505" "min 0.1283" "min -0.0312"} $text]
file mkdir build/tests
set path build/tests/flow_timing_negative.rpt
set stream [open $path w]
puts -nonewline $stream $text
close $stream

lassign [worst_slacks [list tests/cases/flow_timing_slow.rpt $path]] setup hold
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
