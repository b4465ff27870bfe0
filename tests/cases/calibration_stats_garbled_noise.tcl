# expect-error gives no single noise_uv
# expect status 1 0
# expect-absent tt_share_over_1lsb
set run build/tests/calibration_stats_garbled_noise
file delete -force $run
set stream [open tests/cases/model_params_quarter.txt]
set text [read $stream]
close $stream
foreach corner {tt slow fast} {
    file mkdir $run/spec/calibration/$corner
    set stream [open $run/spec/calibration/$corner/model.params w]
    if {$corner eq "tt"} {
        puts -nonewline $stream [regsub -line {^noise_uv .*$} $text {noise_uv 1 50}]
    } else {
        puts -nonewline $stream $text
    }
    close $stream
}

set status [catch {exec tclsh scripts/calibration_stats.tcl $run $run/out --sets 2 --jobs 2 2>@1} output]
puts $output
puts "status = $status"
