# expect seed_sets 2 0
# expect tt_noise_uv 0 0
# expect tt_share_over_1lsb 0 0
# expect tt_limit_noise_uv 250 0
# expect slow_share_over_1lsb 1 0
# expect slow_limit_share_over_1lsb 1 0
# expect fast_share_over_1lsb 0 0
# tt and fast have the quarter-LSB parameters with no noise, so every offset lands a quarter
# LSB off. slow adds 0.5 mV (5 LSB) at code 20, which the search never keeps even at 250 uV of
# noise, so the run at +0.4 mV (code 20.25) ends on code 19, 1.25 LSB off, in every seed set.
set run build/tests/calibration_stats_known
file delete -force $run
foreach corner {tt slow fast} {
    file mkdir $run/spec/calibration/$corner
    file copy tests/cases/model_params_quarter.txt $run/spec/calibration/$corner/model.params
}
set stream [open $run/spec/calibration/slow/model.params a]
puts $stream "dac_error_fine_mv 20 0.5"
close $stream

set status [catch {exec tclsh scripts/calibration_stats.tcl $run $run/out --sets 2 --jobs 2 2>@1} output]
puts $output
exit $status
