# expect-error gives no antenna check
# expect-absent antenna_violations
source flow/reports.tcl

set text [read_text tests/cases/flow_route.rpt]
file mkdir build/tests
set path build/tests/flow_route_no_antenna.rpt
set stream [open $path w]
puts -nonewline $stream [string range $text 0 [string first "\[INFO GRT-0012\]" $text]-1]
close $stream

puts "antenna_violations = [antenna_violations $path]"
