#!/usr/bin/env tclsh

proc fail {message} {
    puts "error: $message"
    exit 1
}

proc read_file {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc write_file {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# ARGUMENTS
set usage "usage: tclsh model/calibration.tcl PARAMS_FILE RUN_DIR \[--noise-uv X\] \[--cycle-limit N\] \[--seed-set K\] \[--simulator FILE\]"
if {[llength $argv] < 2} {fail $usage}
lassign $argv params run_dir
set plusargs {}
set cycle_limit 1000
set seed_base 1000
set simulator ""
if {[llength $argv] % 2} {fail "an option lacks its value; $usage"}
foreach {option value} [lrange $argv 2 end] {
    switch -- $option {
        --noise-uv {
            if {![string is double -strict $value] || $value < 0} {fail "--noise-uv takes a noise in uV, not '$value'"}
            lappend plusargs +noise_uv=$value
        }
        --cycle-limit {
            if {![string is integer -strict $value] || $value <= 0} {fail "--cycle-limit takes a count, not '$value'"}
            set cycle_limit $value
        }
        --seed-set {
            if {![string is integer -strict $value] || $value < 0 || $value > 9999} {
                fail "--seed-set takes a set number from 0 to 9999, not '$value'"
            }
            set seed_base [expr {1000000 + 100 * $value}]
        }
        --simulator {
            if {![file isfile $value] || ![file executable $value]} {fail "--simulator $value is not a built bench"}
            set simulator [file normalize $value]
        }
        default {fail "unknown option '$option'; $usage"}
    }
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {fail "$tool is not on PATH"}
}
set root [file dirname [file dirname [file normalize [info script]]]]
set sources {}
foreach source {model/sinzero.sv rtl/sinzero_cal.sv model/calibration_tb.sv} {
    set path [file join $root $source]
    if {![file exists $path]} {fail "$source does not exist"}
    lappend sources $path
}
set params [file normalize $params]
if {![file isfile $params]} {fail "parameter file $params does not exist"}

# BUILD
# A Verilator build of the same bench may be given instead, for many repeats. It closes with
# lines of its own that start with a dash.
file mkdir $run_dir
if {$simulator eq ""} {
    set image [file join $run_dir calibration.vvp]
    file delete $image
    set status [catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} log]
    write_file [file join $run_dir compile.log] $log
    if {$status || ![file exists $image]} {
        fail "iverilog did not compile the calibration bench: [lindex [split $log \n] 0]"
    }
    set command [list vvp -n $image]
} else {
    set command [list $simulator +verilator+quiet]
}

# ONE RUN PER OFFSET
# Each offset has its own fixed seed, so a run can be repeated alone. Seed set K starts at
# 1000000 + 100 K, clear of the bench's own 1000 to 1030.
set names {code cycles saturated rounding_cycles threshold_mv residual_mv lsb_mv}
set worst_error -1
set worst_cycles -1
set saturated_runs 0
for {set index 0} {$index <= 30} {incr index} {
    set offset [format %.1f [expr {($index - 15) / 10.0}]]
    set seed [expr {$seed_base + $index}]
    set where "the run at offset $offset mV (seed $seed)"
    set status [catch {
        exec {*}$command +params=$params +seed=$seed +offset_mv=$offset +cycle_limit=$cycle_limit {*}$plusargs 2>@1
    } output]
    write_file [file join $run_dir [format offset_%02d.log $index]] $output

    set errors [lsearch -all -inline -regexp [split $output \n] {^error:}]
    if {[llength $errors] > 0} {
        foreach line $errors {puts $line}
        fail "$where failed"
    }
    if {$status} {fail "$where failed: [lindex [split [string trim $output] \n] end]"}

    set figures [dict create]
    foreach line [split $output \n] {
        if {[string trim $line] eq "" || ($simulator ne "" && [string match "- *" $line])} continue
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || $name ni $names
            || ![string is double -strict $value] || [dict exists $figures $name]} {
            fail "$where printed an unparsed line: '$line'"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {fail "$where printed no $name"}
    }

    dict with figures {
        if {$lsb_mv <= 0} {fail "$where gave a fine LSB of $lsb_mv mV"}
        set error [expr {abs($threshold_mv - $residual_mv) / $lsb_mv}]
        puts [format "offset_mv = %s code = %d threshold_mv = %.6f residual_mv = %.6f offset_error_lsb = %.4f offset_cycles = %d saturated = %d rounding_cycles = %d" \
            $offset $code $threshold_mv $residual_mv $error $cycles $saturated $rounding_cycles]
        if {$error > $worst_error} {set worst_error $error}
        if {$cycles > $worst_cycles} {set worst_cycles $cycles}
        if {$saturated} {incr saturated_runs}
    }
}

# FIGURES
puts "saturated_runs = $saturated_runs"
puts [format "error_lsb = %.4f" $worst_error]
puts "cycles = $worst_cycles"
