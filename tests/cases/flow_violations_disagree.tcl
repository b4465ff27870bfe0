# expect-error counts 2 violations and
# expect-absent route_violations
source flow/reports.tcl

# The DRC report loses its second entry.
set text [read_text tests/cases/flow_route_drc.rpt]
file mkdir build/tests
set path build/tests/flow_route_drc_short.rpt
set stream [open $path w]
puts -nonewline $stream [string range $text 0 [string first "violation type: Short" $text]-1]
close $stream

puts "route_violations = [route_violations tests/cases/flow_route.rpt $path]"
