# expect-error gives no worst setup slack
# expect-absent setup_slack_ns
source flow/reports.tcl

set text [string map {"max 0.4597" "max 0.4x97"} [read_text tests/cases/flow_timing_slow.rpt]]
file mkdir build/tests
set path build/tests/flow_timing_garbled.rpt
set stream [open $path w]
puts -nonewline $stream $text
close $stream

lassign [worst_slacks [list $path tests/cases/flow_timing_fast.rpt]] setup hold
puts "setup_slack_ns = $setup"
