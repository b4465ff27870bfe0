# expect-error no number in
# expect-absent calibration_shown
set run build/tests/results_garbled/sinzero
file delete -force [file dirname $run]
file mkdir [file join $run spec]
set stream [open [file join $run .. commit] w]
puts $stream abc1234
close $stream
set stream [open [file join $run spec values.csv] w]
puts $stream "row,where,value,unit,netlist"
puts $stream "calibration_error,tt,1.0O6,LSB,model"
close $stream
set status [catch {exec tclsh scripts/results.tcl $run [file join [file dirname $run] results.rst] 2>@1} output]
puts $output
exit $status
