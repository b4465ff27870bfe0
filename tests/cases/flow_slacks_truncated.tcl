# expect-error has no hold section
# expect-absent setup_slack_ns
source flow/reports.tcl

# The log stops inside the hold section.
set text [read_text tests/cases/flow_timing_slow.rpt]
file mkdir build/tests
set path build/tests/flow_timing_truncated.rpt
set stream [open $path w]
puts -nonewline $stream [string range $text 0 [string first "worst slack min" $text]+10]
close $stream

lassign [worst_slacks [list tests/cases/flow_timing_fast.rpt $path]] setup hold
puts "setup_slack_ns = $setup"
