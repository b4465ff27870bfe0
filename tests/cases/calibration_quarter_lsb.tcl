# expect error_lsb 0.25 0.0001
# expect cycles 400 0
# expect saturated_runs 1 0
# expect first_code 1 0
# expect last_code 31 0
# expect last_cycles 336 0
# expect last_rounding_cycles 0 0
# expect first_rounding_cycles 64 0
# The residual offset lies a quarter LSB above code 16's threshold and the offsets step by one
# LSB, so with no noise every run lands a quarter LSB from code 16 + offset / 0.1 mV. The logic
# leaves reset at the first edge, waits 15, searches for 5 times 64 and rounds for 64 with cal
# high, so cal_done rises at the 400th edge. The run at +1.5 mV needs code 31.25, so every step
# keeps its bit, and it ends saturated at the 336th edge with no rounding step.
set status [catch {
    exec tclsh model/calibration.tcl tests/cases/model_params_quarter.txt build/tests/calibration_quarter_lsb 2>@1
} output]
puts $output
foreach line [split $output \n] {
    if {[regexp {^offset_mv = (\S+) code = (\d+)} $line -> offset code]} {
        regexp {offset_cycles = (\d+) .* rounding_cycles = (\d+)} $line -> cycles rounding
        if {$offset == -1.5} {
            puts "first_code = $code"
            puts "first_rounding_cycles = $rounding"
        }
        if {$offset == 1.5} {
            puts "last_code = $code"
            puts "last_cycles = $cycles"
            puts "last_rounding_cycles = $rounding"
        }
    }
}
exit $status
