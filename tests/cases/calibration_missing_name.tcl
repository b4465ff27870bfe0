# expect-error latch_tau_ns is missing
# expect status 1 0
set run build/tests/calibration_missing_name
file mkdir $run
set params [file join $run params.txt]
set stream [open tests/cases/model_params_example.txt]
set lines [lsearch -all -inline -not -regexp [split [read $stream] \n] {^latch_tau_ns\s}]
close $stream
set stream [open $params w]
puts $stream [join $lines \n]
close $stream

set status [catch {exec tclsh model/calibration.tcl $params $run 2>@1} output]
puts $output
puts "status = $status"
