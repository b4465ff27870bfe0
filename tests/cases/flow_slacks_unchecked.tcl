# expect-error check_setup is not clean
# expect-absent setup_slack_ns
source flow/reports.tcl

set text [string map {"== end check_setup" "Warning: There is 1 unconstrained endpoint.\n== end check_setup"} \
    [read_text tests/cases/flow_timing_fast.rpt]]
file mkdir build/tests
set path build/tests/flow_timing_unchecked.rpt
set stream [open $path w]
puts -nonewline $stream $text
close $stream

lassign [worst_slacks [list tests/cases/flow_timing_slow.rpt $path]] setup hold
puts "setup_slack_ns = $setup"
