# expect-error spec/calibration/fast/model.params does not exist
# expect status 1 0
# expect-absent tt_share_over_1lsb
set run build/tests/calibration_stats_missing
file delete -force $run
foreach corner {tt slow} {
    file mkdir $run/spec/calibration/$corner
    file copy tests/cases/model_params_quarter.txt $run/spec/calibration/$corner/model.params
}

set status [catch {exec tclsh scripts/calibration_stats.tcl $run $run/out --sets 2 --jobs 2 2>@1} output]
puts $output
puts "status = $status"
