# expect listed_miss 1 0
# expect status 0 0
source tests/cases/crossings_run.inc
set run build/tests/crossings_not_met
crossings_run $run "" "not met on the schematic"
set status [catch {exec tclsh scripts/crossings.tcl $run 2>@1} output]
puts $output
puts "status = $status"
set misses [string range $output [string first "## Rows not met at a crossing" $output] end]
puts "listed_miss = [expr {[string first "| 0 | 0 | not met on the schematic |" $misses] >= 0}]"
