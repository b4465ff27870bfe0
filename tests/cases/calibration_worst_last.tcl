# expect error_lsb 0.45 0.0001
# expect low_error_lsb 0.35 0.0001
# expect high_error_lsb 0.45 0.0001
# A DAC error of -0.01 mV at code 8 and of -0.02 mV at code 24 leaves the runs at -0.8 and
# +0.8 mV on those codes, 0.35 and 0.45 LSB from their offsets. Every other run is a quarter
# LSB off.
set run build/tests/calibration_worst_last
file mkdir $run
set params [file join $run params.txt]
file copy -force tests/cases/model_params_quarter.txt $params
set stream [open $params a]
puts $stream "dac_error_fine_mv 8 -0.01"
puts $stream "dac_error_fine_mv 24 -0.02"
close $stream

set status [catch {exec tclsh model/calibration.tcl $params $run 2>@1} output]
puts $output
foreach line [split $output \n] {
    if {[regexp {^offset_mv = (\S+) code = .* offset_error_lsb = (\S+)} $line -> offset error]} {
        if {$offset == -0.8} {puts "low_error_lsb = $error"}
        if {$offset == 0.8} {puts "high_error_lsb = $error"}
    }
}
exit $status
