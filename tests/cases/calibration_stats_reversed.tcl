# expect tt_share_over_1lsb 1 0
# expect tt_limit_share_over_1lsb 1 0
# expect slow_share_over_1lsb 0 0
# expect fast_share_over_1lsb 1 0
# expect fast_limit_share_over_1lsb 1 0
# The corners of calibration_stats_known turned round: tt and fast carry 0.5 mV at code 20, so
# the run at +0.4 mV misses by 1.25 LSB in every seed set, and slow lands a quarter LSB off.
set run build/tests/calibration_stats_reversed
file delete -force $run
foreach corner {tt slow fast} {
    file mkdir $run/spec/calibration/$corner
    file copy tests/cases/model_params_quarter.txt $run/spec/calibration/$corner/model.params
}
foreach corner {tt fast} {
    set stream [open $run/spec/calibration/$corner/model.params a]
    puts $stream "dac_error_fine_mv 20 0.5"
    close $stream
}

set status [catch {exec tclsh scripts/calibration_stats.tcl $run $run/out --sets 2 --jobs 2 2>@1} output]
puts $output
exit $status
