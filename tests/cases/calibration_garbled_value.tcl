# expect-error expected gain_a2 and one number
# expect status 1 0
set run build/tests/calibration_garbled_value
file mkdir $run
set params [file join $run params.txt]
set stream [open tests/cases/model_params_example.txt]
set text [read $stream]
close $stream
set stream [open $params w]
puts -nonewline $stream [regsub -line {^gain_a2 .*$} $text {gain_a2 2.4.1}]
close $stream

set status [catch {exec tclsh model/calibration.tcl $params $run 2>@1} output]
puts $output
puts "status = $status"
