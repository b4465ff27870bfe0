# expect-error row a1_time_constant has no figure at ss_high_cold
# expect status 1 0
source tests/cases/crossings_run.inc
set run build/tests/crossings_missing_row
crossings_run $run "a1_time_constant ss_high_cold"
set status [catch {exec tclsh scripts/crossings.tcl $run 2>@1} output]
puts $output
puts "status = $status"
