# expect-error unknown parameter gain_a5
# expect status 1 0
set run build/tests/calibration_unknown_name
file mkdir $run
set params [file join $run params.txt]
file copy -force tests/cases/model_params_example.txt $params
set stream [open $params a]
puts $stream "gain_a5 2.5"
close $stream

set status [catch {exec tclsh model/calibration.tcl $params $run 2>@1} output]
puts $output
puts "status = $status"
