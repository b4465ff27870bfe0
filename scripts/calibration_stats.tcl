#!/usr/bin/env tclsh

proc fail {message} {
    puts "error: $message"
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

# ARGUMENTS
set usage "usage: tclsh scripts/calibration_stats.tcl RUN_FOLDER OUT_FOLDER \[--jobs N\] \[--sets N\]"
if {[llength $argv] < 2 || [llength $argv] % 2} {fail $usage}
lassign $argv run out
set jobs 4
set sets 200
foreach {option value} [lrange $argv 2 end] {
    switch -- $option {
        --jobs {
            if {![string is integer -strict $value] || $value < 1} {fail "--jobs takes a count, not '$value'"}
            set jobs $value
        }
        --sets {
            if {![string is integer -strict $value] || $value < 1 || $value > 9999} {
                fail "--sets takes a count from 1 to 9999, not '$value'"
            }
            set sets $value
        }
        default {fail "unknown option '$option'; $usage"}
    }
}
if {[catch {exec nproc} cores] || ![string is integer -strict $cores]} {fail "nproc gave no core count"}
set jobs [expr {min($jobs, $cores)}]

set root [file dirname [file dirname [file normalize [info script]]]]
foreach tool {verilator xargs} {
    if {[auto_execok $tool] eq ""} {fail "$tool is not on PATH"}
}

# PARAMETER FILES
# The calibration bench writes model.params into its run folder at each corner.
set corners {tt slow fast}
set limit_uv 250
set run [file normalize $run]
if {![file isdirectory $run]} {fail "run folder $run does not exist"}
foreach corner $corners {
    set path [file join $run spec calibration $corner model.params]
    if {![file isfile $path]} {fail "parameter file $path does not exist"}
    set found [regexp -all -inline -line {^noise_uv\s+(\S+)\s*$} [read_text $path]]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]] || [lindex $found 1] < 0} {
        fail "$path gives no single noise_uv in uV"
    }
    set params($corner) $path
    set noise($corner) [lindex $found 1]
}

# BUILD
set out [file normalize $out]
file delete -force $out
file mkdir $out
set bench [file join $out verilator]
set sources {}
foreach source {model/sinzero.sv rtl/sinzero_cal.sv model/calibration_tb.sv} {
    lappend sources [file join $root $source]
}
if {[catch {
    exec verilator --binary -j $jobs --no-sched-zero-delay --timescale 1ns/1ps --top-module calibration_tb \
        --Mdir $bench -o calibration -v {*}$sources >& [file join $out build.log]
}]} {
    fail "verilator did not build the calibration bench, see [file join $out build.log]"
}
set simulator [file join $bench calibration]

# REPEATS
# One job is one seed set of 31 offsets at one corner and noise.
set commands {}
set repeats {}
foreach corner $corners {
    foreach level {own limit} {
        set option [expr {$level eq "limit" ? [list --noise-uv $limit_uv] : {}}]
        for {set number 0} {$number < $sets} {incr number} {
            set folder [file join $out $corner $level $number]
            file mkdir $folder
            set log [file join $folder calibration.log]
            lappend commands "tclsh '[file join $root model calibration.tcl]' '$params($corner)' '$folder' \
                --seed-set $number --simulator '$simulator' $option > '$log' 2>&1 < /dev/null; echo \$? > '$log.status'"
            lappend repeats [list $corner $level $number $log]
        }
    }
}
set list [file join $out commands]
write_text $list [join $commands \n]\n
exec xargs -d \n -P $jobs -I COMMAND sh -c COMMAND < $list 2>@1

# SHARES
foreach repeat $repeats {
    lassign $repeat corner level number log
    set where "seed set $number at $corner ($level noise)"
    if {![file exists $log.status] || ![file exists $log]} {fail "$where did not run"}
    set text [read_text $log]
    if {[string trim [read_text $log.status]] ne "0"} {
        set errors [regexp -all -inline -line {^error: .*$} $text]
        set first [expr {[llength $errors] ? [lindex $errors 0] : [lindex [split [string trim $text] \n] end]}]
        fail "$where failed ($log): $first"
    }
    set found [regexp -all -inline -line {^error_lsb = (\S+)$} $text]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        fail "$where printed no single error_lsb ($log)"
    }
    if {![info exists over($corner,$level)]} {set over($corner,$level) 0}
    if {[lindex $found 1] > 1.0} {incr over($corner,$level)}
}

puts "run folder: $run"
foreach corner $corners {
    puts "parameters at $corner: $params($corner)"
}
puts "seed_sets = $sets"
puts "jobs = $jobs"
foreach corner $corners {
    puts "${corner}_noise_uv = $noise($corner)"
    puts [format "${corner}_share_over_1lsb = %.4f" [expr {double($over($corner,own)) / $sets}]]
    puts "${corner}_limit_noise_uv = $limit_uv"
    puts [format "${corner}_limit_share_over_1lsb = %.4f" [expr {double($over($corner,limit)) / $sets}]]
}
