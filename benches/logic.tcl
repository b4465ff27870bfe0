#!/usr/bin/env tclsh

proc fail {text} {
    puts "error: $text"
    exit 1
}

proc read_text {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc write_text {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# Runs a tool with its output in a log of the run folder, and stops the bench if it fails.
proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set tail [lrange [split [string trim [read_text $log]] \n] end-5 end]
        fail "[lindex $args 0] failed ($log):\n[join $tail \n]"
    }
    return [read_text $log]
}

# The one value printed as 'name = number' in a simulation log.
proc figure {log name} {
    set found [regexp -all -inline -line "^$name = (\\d+)\$" $log]
    if {[llength $found] != 2} {fail "no single '$name = N' in a simulation log"}
    return [lindex $found 1]
}

# SETUP
set root [pwd]
set sources {benches/logic_tb.sv model/sinzero.sv rtl/sinzero_cal.sv}
set reset_sources {benches/logic_reset_tb.sv model/sinzero.sv rtl/sinzero_cal.sv}
foreach path [lsort -unique [concat $sources $reset_sources]] {
    if {![file exists $path]} {fail "$path does not exist"}
}
foreach tool {iverilog vvp verilator} {
    if {[auto_execok $tool] eq ""} {fail "$tool is not on PATH"}
}
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set dir [file normalize $::env(SIGNOFF_DIR)]
} else {
    set dir [file join $root build logic]
    file delete -force $dir
}
file mkdir $dir

# MODEL PARAMETERS
# Plain round values: the bench judges the logic, not the circuit, so they need not come from
# block runs at a corner.
set params [file join $dir params.txt]
write_text $params [join {
    "lsb_fine_mv 0.125"
    "lsb_coarse_mv 0.5"
    "dac_zero_fine_mv 0"
    "dac_zero_coarse_mv 0"
    "cal_shift_lsb -0.5"
    "gain_a1 3.2"
    "gain_a2 5"
    "gain_a3 5"
    "gain_a4 5"
    "gain_buffer 0.8"
    "injection_s2_mv 0"
    "injection_s3_mv 0"
    "injection_s4_mv 0"
    "injection_s5_mv 0"
    "a1_gain_change 0"
    "offset_a1_mv 0"
    "latch_offset_mv 0"
    "latch_delay_ns 1.5"
    "latch_ref_mv 10"
    "latch_tau_ns 0.1"
    "ffclk_delay_ns 3"
    "noise_uv 150"
    "wake_dead_ns 500"
    "wake_tau_ns 300"
    "range_tau_ns 200"
} \n]\n

# Offsets of 0.9 and -0.66 mV land inside the window, a fifth of an LSB below and above a
# bracket's midpoint in the fine range with no noise, and +-40 mV drive the search to either
# end. The pattern run feeds counts of exactly 32 and 31 hits and pooled counts of 96 and 95.
set runs {
    noisy   {+seed=1 +offset_mv=0.06}
    quiet   {+seed=2 +offset_mv=0.9 +noise_uv=0}
    below   {+seed=3 +offset_mv=-0.66 +noise_uv=0}
    mid     {+seed=4 +offset_mv=0.9}
    high    {+seed=5 +offset_mv=40 +want_found=31}
    low     {+seed=6 +offset_mv=-40 +noise_uv=0 +want_found=0}
    pattern {+seed=7 +pattern}
}
set covered {saturated_low saturated_high rounded_up rounded_down ties}

# ICARUS
set icarus [file join $dir icarus]
file mkdir $icarus
run [file join $icarus build.log] iverilog -g2012 -o [file join $icarus logic_tb.vvp] {*}$sources
set failures 0
set checks 0
set saturated 0
foreach name $covered {set cases($name) 0}
dict for {name plusargs} $runs {
    set log [run [file join $icarus $name.log] vvp -n [file join $icarus logic_tb.vvp] +params=$params {*}$plusargs]
    incr failures [figure $log failures]
    incr checks [figure $log checks]
    incr saturated [figure $log saturated]
    figure $log calibrations
    foreach case $covered {incr cases($case) [figure $log $case]}
}
if {$checks == 0 || $saturated == 0} {fail "the Icarus runs checked $checks cycles, $saturated of them saturated"}
foreach name $covered {
    if {$cases($name) == 0} {fail "no Icarus run completed a calibration with $name"}
}

# RESET TEST
run [file join $icarus reset_build.log] iverilog -g2012 -o [file join $icarus logic_reset_tb.vvp] {*}$reset_sources
set log [run [file join $icarus reset.log] vvp -n [file join $icarus logic_reset_tb.vvp] +params=$params +seed=8]
set unknown [figure $log unknown_outputs]
if {[figure $log reset_checks] == 0} {fail "the reset test checked nothing"}

# VERILATOR
set verilator [file join $dir verilator]
file mkdir $verilator
run [file join $verilator build.log] verilator --binary -j 1 --no-sched-zero-delay --Mdir $verilator --top-module logic_tb \
    -o logic_tb {*}$sources
set verilator_failures 0
set verilator_checks 0
dict for {name plusargs} $runs {
    set log [run [file join $verilator $name.log] [file join $verilator logic_tb] +params=$params {*}$plusargs]
    incr verilator_failures [figure $log failures]
    incr verilator_checks [figure $log checks]
}
if {$verilator_checks != $checks} {fail "Verilator checked $verilator_checks cycles and Icarus $checks"}

# LINT
set lint [file join $dir lint.log]
set status [catch {exec verilator --lint-only -Wall rtl/sinzero_cal.sv >& $lint}]
set text [read_text $lint]
if {[regexp -line {^%Error} $text]} {fail "verilator lint stopped with an error ($lint)"}
set warnings [regexp -all -line {^%Warning} $text]
if {$status && $warnings == 0} {fail "verilator lint failed with no warning ($lint)"}

puts "checks = $checks"
puts "failures = $failures"
puts "verilator_failures = $verilator_failures"
puts "unknown_outputs = $unknown"
puts "lint_warnings = $warnings"
if {$failures != $verilator_failures} {
    fail "Icarus found $failures failures and Verilator $verilator_failures"
}
