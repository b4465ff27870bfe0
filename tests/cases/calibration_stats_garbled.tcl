# expect-error expected gain_a2 and one number
# expect status 1 0
# expect-absent tt_share_over_1lsb
# slow's parameter file reads well enough for its noise, and the model stops on it.
set run build/tests/calibration_stats_garbled
file delete -force $run
set stream [open tests/cases/model_params_quarter.txt]
set text [read $stream]
close $stream
foreach corner {tt slow fast} {
    file mkdir $run/spec/calibration/$corner
    set stream [open $run/spec/calibration/$corner/model.params w]
    if {$corner eq "slow"} {
        puts -nonewline $stream [regsub -line {^gain_a2 .*$} $text {gain_a2 2.5.1}]
    } else {
        puts -nonewline $stream $text
    }
    close $stream
}

set status [catch {exec tclsh scripts/calibration_stats.tcl $run $run/out --sets 2 --jobs 2 2>@1} output]
puts $output
puts "status = $status"
