# expect calibration_cell_marked 1 0
# expect calibration_shown 1.0006 0
# expect near_limit_shown 0.99996 0
# expect threshold_cell_marked 1 0
# expect function_cell_marked 0 0
# expect unmeasured_marked 1 0
# expect fast_worst 0.98 0
# expect slow_range_low 1.6 0
# expect slow_range_high 2.1 0
# A calibration error of 1.0006 LSB against at most 1 must print as 1.0006 and be marked, and
# 0.99996 must not round onto the limit. A threshold range that reaches 2.5004 mV against 1.5
# to 2.5 mV is marked, and a met row is not. The worst and the range do not depend on the order
# of the values.
set run build/tests/results_marks/sinzero
file delete -force [file dirname $run]
file mkdir [file join $run spec]
set stream [open [file join $run .. commit] w]
puts $stream abc1234
close $stream
set stream [open [file join $run spec values.csv] w]
puts $stream "row,where,value,unit,netlist"
puts $stream "calibration_error,tt,1.0006,LSB,model"
puts $stream "calibration_error,slow,0.99996,LSB,model"
puts $stream "fine_threshold,fast,1.92,mV,extracted"
puts $stream "fine_threshold,fast,2.5004,mV,extracted"
puts $stream "calibration_error,fast,0.98,LSB,model"
puts $stream "calibration_error,fast,0.4,LSB,model"
puts $stream "fine_threshold,slow,2.1,mV,extracted"
puts $stream "fine_threshold,slow,1.6,mV,extracted"
puts $stream "function,tt,0,,extracted"
close $stream

set out [file join [file dirname $run] results.rst]
set status [catch {exec tclsh scripts/results.tcl $run $out 2>@1} output]
puts $output
if {$status} {exit 1}
set stream [open $out]
set lines [split [read $stream] \n]
close $stream

# The cells of one row follow its description line, in the order tt, slow, fast, other.
proc cells {lines about} {
    set index [lsearch -exact $lines "   * - $about"]
    if {$index < 0} {return {}}
    return [lmap line [lrange $lines [expr {$index + 2}] [expr {$index + 5}]] {string range $line 7 end}]
}

set calibration [cells $lines "Start-up calibration error for offsets from -1.5 to +1.5 mV (model)"]
set threshold [cells $lines "Fine threshold at mid code after calibration"]
set function [cells $lines "Main function, wrong decisions at 10 MS/s"]
set cycles [cells $lines "Start-up calibration length in cycles (model)"]
if {[llength $calibration] != 4 || [llength $threshold] != 4 || [llength $function] != 4 || [llength $cycles] != 4} {
    puts "error: a row is missing from $out"
    exit 1
}
puts "calibration_cell_marked = [string match {*(not met)} [lindex $calibration 0]]"
regexp {^(\S+)} [lindex $calibration 0] -> value
puts "calibration_shown = $value"
regexp {^(\S+)} [lindex $calibration 1] -> value
puts "near_limit_shown = $value"
puts "threshold_cell_marked = [string match {*(not met)*} [lindex $threshold 2]]"
puts "function_cell_marked = [string match {*(not met)*} [lindex $function 0]]"
puts "unmeasured_marked = [string match {*not measured*(not met)*} [lindex $cycles 0]]"
regexp {^(\S+)} [lindex $calibration 2] -> value
puts "fast_worst = $value"
if {[regexp {^(\S+) to (\S+)$} [lindex $threshold 1] -> low high]} {
    puts "slow_range_low = $low"
    puts "slow_range_high = $high"
}
