#!/usr/bin/env tclsh
# Runs every deck and Tcl script in tests/cases against its expectations and prints 'N passed,
# N failed'. A case states them in comment lines, after '*' in a deck and after '#' in a script:
#   * expect NAME VALUE TOLERANCE    the last printed 'NAME = number' lies within TOLERANCE
#   * expect-nth NAME N VALUE TOL    the Nth printed NAME lies within TOL of VALUE
#   * expect-count NAME COUNT        NAME is printed exactly COUNT times
#   * expect-error TEXT              the run printed a line holding 'error' and TEXT
#   * expect-absent NAME             NAME is never printed
# A case listed in tests/known_misses is still run and reported, but does not fail the suite.

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set build [file join [file dirname $here] build tests]
file mkdir $build

if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) ihp-sg13g2]]} {
    puts "error: PDK_ROOT does not hold ihp-sg13g2"
    exit 1
}
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
set models [file join $kit libs.tech ngspice models]

# SPICE START-UP FILE
set init [open [file join $build .spiceinit] w]
puts $init "set num_threads=1"
puts $init "set ng_nomodcheck"
puts $init "set numdgt=10"
foreach osdi [lsort [glob [file join $kit libs.tech ngspice osdi *.osdi]]] {
    puts $init "osdi $osdi"
}
puts $init "setcs sourcepath = ( \$sourcepath $cases )"
close $init

proc read_file {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# The deck with the project's own .include files written in, as signoff runs a bench. ngspice
# drops $& substitutions in an alter line of an included .control block, so includes are inlined.
proc inlined {path} {
    set lines {}
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+['"]?([^'"\s]+)} $line -> name]} {
            set other [file normalize [file join [file dirname $path] $name]]
            if {![file exists $other]} {error "$path includes $name, which does not exist"}
            lappend lines {*}[inlined $other]
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc known_misses {here} {
    set path [file join $here known_misses]
    if {![file exists $path]} {return {}}
    set names {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\s*([\w.-]+)} $line -> name]} {lappend names $name}
    }
    return $names
}

# Every 'name = number' line of a log, as a dict of lists.
proc printed {log} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict lappend values [string tolower $name] $value
        }
    }
    return $values
}

# A list of failures of one case, empty when it passes. Expectations follow the comment mark.
proc judge {deck log {mark *}} {
    set failures {}
    set values [printed $log]
    set expectations 0
    foreach full [split [read_file $deck] \n] {
        if {[string index $full 0] ne $mark} continue
        set line *[string range $full 1 end]
        if {[regexp {^\*\s+expect\s+(\S+)\s+(\S+)\s+(\S+)} $line -> name wanted tolerance]} {
            incr expectations
            set name [string tolower $name]
            if {![dict exists $values $name]} {
                lappend failures "$name was not printed"
            } elseif {abs([lindex [dict get $values $name] end] - $wanted) > $tolerance} {
                lappend failures "$name is [lindex [dict get $values $name] end], not $wanted +- $tolerance"
            }
        } elseif {[regexp {^\*\s+expect-nth\s+(\S+)\s+(\d+)\s+(\S+)\s+(\S+)} $line -> name nth wanted tolerance]} {
            incr expectations
            set name [string tolower $name]
            set found [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
            if {[llength $found] < $nth} {
                lappend failures "$name was printed [llength $found] times, fewer than $nth"
            } elseif {abs([lindex $found [expr {$nth - 1}]] - $wanted) > $tolerance} {
                lappend failures "$name number $nth is [lindex $found [expr {$nth - 1}]], not $wanted +- $tolerance"
            }
        } elseif {[regexp {^\*\s+expect-count\s+(\S+)\s+(\d+)} $line -> name count]} {
            incr expectations
            set name [string tolower $name]
            set found [expr {[dict exists $values $name] ? [llength [dict get $values $name]] : 0}]
            if {$found != $count} {lappend failures "$name was printed $found times, not $count"}
        } elseif {[regexp {^\*\s+expect-error\s+(.+)$} $line -> text]} {
            incr expectations
            set text [string trim $text]
            set said 0
            foreach logged [split $log \n] {
                if {[string match -nocase *error* $logged] && [string first $text $logged] >= 0} {set said 1}
            }
            if {!$said} {lappend failures "no error saying '$text'"}
        } elseif {[regexp {^\*\s+expect-absent\s+(\S+)} $line -> name]} {
            incr expectations
            if {[dict exists $values [string tolower $name]]} {lappend failures "$name was printed"}
        }
    }
    if {$expectations == 0} {lappend failures "the deck states no expectation"}
    return $failures
}

set misses [known_misses $here]
set root [file dirname $here]
set jobs 8
if {[info exists ::env(TEST_JOBS)] && [string is integer -strict $::env(TEST_JOBS)]} {set jobs $::env(TEST_JOBS)}

# CASES
# Every case is written out first, then all run side by side, one process each, and are judged
# in order afterwards. Tcl cases run from the project's root, as the benches do, and one that
# stops with an error must expect it.
set commands {}
set order {}
foreach deck [lsort [glob -nocomplain [file join $cases *.sp]]] {
    set name [file rootname [file tail $deck]]

    # Kit models and the typical corner go in after the title line.
    if {[catch {inlined $deck} lines]} {
        lappend order [list $name $deck broken $lines]
        continue
    }
    set body [list [lindex $lines 0] \
        ".lib [file join $models cornerMOSlv.lib] mos_tt" \
        ".include [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]" \
        ".param vdd=1.2" ".temp 27" {*}[lrange $lines 1 end]]
    set run [file join $build $name.sp]
    set stream [open $run w]
    puts $stream [join $body \n]
    close $stream
    set log [file join $build $name.log]
    file delete -force $log $log.status
    lappend commands "SPICE_USERINIT_DIR='$build' ngspice -b '$run' > '$log' 2>&1 < /dev/null; echo \$? > '$log.status'"
    lappend order [list $name $deck spice $log]
}
foreach script [lsort [glob -nocomplain [file join $cases *.tcl]]] {
    set name [file rootname [file tail $script]]
    set log [file join $build $name.log]
    file delete -force $log $log.status
    lappend commands "cd '$root' && tclsh '$script' > '$log' 2>&1 < /dev/null; echo \$? > '$log.status'"
    lappend order [list $name $script tcl $log]
}
set list [file join $build commands]
set stream [open $list w]
foreach command $commands {puts $stream $command}
close $stream
if {[llength $commands]} {
    exec xargs -d \n -P $jobs -I COMMAND sh -c COMMAND < $list 2>@1
}

set passed 0
set failed 0
set listed 0
foreach entry $order {
    lassign $entry name source kind log
    if {$kind eq "broken"} {
        puts "FAIL $name: $log"
        incr failed
        continue
    }
    if {![file exists $log.status]} {
        set failures [list "it did not run"]
    } else {
        set status [string trim [read_file $log.status]]
        set text [read_file $log]
        if {$kind eq "spice"} {
            set failures [judge $source $text]
        } else {
            set failures [judge $source $text #]
            if {$status != 0 && ![regexp -line {^#\s+expect-error\s} [read_file $source]]} {
                lappend failures "it stopped with an error"
            }
        }
    }
    if {[llength $failures] == 0} {
        puts "pass $name"
        incr passed
    } elseif {$name in $misses} {
        puts "miss $name (listed): [join $failures {; }]"
        incr listed
    } else {
        puts "FAIL $name: [join $failures {; }] (log: build/tests/[file tail $log])"
        incr failed
    }
}

if {$passed + $failed + $listed == 0} {
    puts "error: no test case found in $cases"
    exit 1
}
if {$listed} {puts "$listed listed misses"}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
