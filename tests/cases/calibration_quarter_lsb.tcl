# expect error_lsb 0.25 0.0001
# expect cycles 400 0
# expect first_code 1 0
# expect last_code 31 0
# The residual offset lies a quarter LSB above code 16's threshold and the offsets step by one
# LSB, so with no noise every run lands a quarter LSB from code 16 + offset / 0.1 mV. The logic
# leaves reset at the first edge, waits 15 and searches for 6 times 64, so cal_done rises at the
# 400th edge.
set status [catch {
    exec tclsh model/calibration.tcl tests/cases/model_params_quarter.txt build/tests/calibration_quarter_lsb 2>@1
} output]
puts $output
foreach line [split $output \n] {
    if {[regexp {^offset_mv = (\S+) code = (\d+)} $line -> offset code]} {
        if {$offset == -1.5} {puts "first_code = $code"}
        if {$offset == 1.5} {puts "last_code = $code"}
    }
}
exit $status
