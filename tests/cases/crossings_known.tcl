# expect crossing_lines 1 0
# expect misses_met 1 0
# expect status 0 0
source tests/cases/crossings_run.inc
set run build/tests/crossings_known
crossings_run $run
set status [catch {exec tclsh scripts/crossings.tcl $run 2>@1} output]
puts $output
puts "status = $status"
puts "crossing_lines = [expr {[string first "| ss_high_hot | ss | 1.32 V | 85 C | wcs |" $output] >= 0}]"
puts "misses_met = [expr {[string first "Every row was met at every crossing run." $output] >= 0}]"
