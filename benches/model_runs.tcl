# Block runs that give the real-number model its parameters at one corner. The decks are
# assembled from signoff's header and cell netlist, so the core is its extraction wherever
# signoff gives the layout.

namespace eval model_runs {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc model_runs::fail {message} {
    puts "error: $message"
    exit 1
}

proc model_runs::read_text {path} {
    if {![file exists $path]} {fail "$path does not exist"}
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc model_runs::write_text {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# RUN FOLDER
# Returns the folder that the runs use: signoff's own, or build/model for a run by hand.
proc model_runs::setup {} {
    variable root
    variable dir
    variable header
    variable netlist
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || ![file exists $::env($name)]} {
            fail "$name is not set to a file, so there is no corner to run"
        }
    }
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir [file join $root build model]
    }
    file mkdir $dir
    if {![info exists ::env(PDK_ROOT)]} {fail "PDK_ROOT is not set"}
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set init "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
    foreach osdi [lsort [glob -nocomplain [file join $kit libs.tech ngspice osdi *.osdi]]] {
        append init "osdi $osdi\n"
    }
    if {![string match *psp103.osdi* $init]} {fail "the kit's compiled PSP model is missing"}
    write_text [file join $dir .spiceinit] $init
    standard_cells [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    return $dir
}

# The kit's cells that the decks use and signoff's netlist does not hold, copied into the run
# folder, because the kit's whole file repeats cells that the netlist already defines.
proc model_runs::standard_cells {library} {
    variable dir
    variable netlist
    set have [read_text $netlist]
    set text [read_text $library]
    set out ""
    foreach name {sg13g2_buf_4 sg13g2_nor2b_1 sg13g2_dfrbp_1} {
        if {[regexp -nocase "\n\\.subckt $name\\s" $have]} continue
        if {![regexp -nocase "\n(\\.subckt $name\\s.*?\n\\.ends\[^\n\]*)" $text -> cell]} {
            fail "the kit's cell library has no $name"
        }
        append out $cell "\n"
    }
    write_text [file join $dir stdcells.spice] $out
}

# DECKS
# A deck's own .include files are written in, because ngspice drops $& substitutions in an
# alter line of an included .control block.
proc model_runs::inlined {path} {
    set out ""
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+['"]?([^'"\s]+)} $line -> name]} {
            append out [inlined [file join [file dirname $path] $name]]
        } else {
            append out $line "\n"
        }
    }
    return $out
}

# The discriminator with the benches' fixture, or a block deck of its own, then the control.
proc model_runs::deck {name title parts {params {}} {lets ""}} {
    variable root
    variable dir
    variable header
    variable netlist
    set text "$title\n.include $header\n.include $netlist\n.include [file join $dir stdcells.spice]\n"
    set values [dict create tcyc 100n tper 100n tcal 45n tamp 48n tlat 88n tend 98n vcmi 0.7 \
        code 16 rng 0 calbit 0 pixoff 0 sig1 0 sig2 0 per1 1 per2 1]
    set values [dict merge $values $params]
    append text ".param"
    dict for {key value} $values {append text " $key=$value"}
    append text "\n"
    foreach part $parts {
        set path [file join $root $part]
        set body [inlined $path]
        if {$lets ne "" && [string match *.control* $body]} {
            regsub {\.control\n} $body ".control\n$lets\n" body
        }
        append text $body
    }
    append text ".end\n"
    set path [file join $dir $name.sp]
    write_text $path $text
    return $path
}

# One ngspice run in the run folder. Any error line voids it.
proc model_runs::ngspice {deck} {
    variable dir
    set log [file rootname $deck].log
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b [file tail $deck] > $log 2>@1} message]
    cd $here
    set text [read_text $log]
    if {$status} {
        puts [join [lrange [split $text \n] end-30 end] \n]
        fail "ngspice stopped on [file tail $deck]: $message"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M} $line] || [regexp {^error:} $line]} {
            fail "[file tail $deck]: $line"
        }
    }
    return $text
}

# The lines 'param NAME [CODE] VALUE' that a run printed, each checked to be a number.
proc model_runs::params {text} {
    set out {}
    foreach line [split $text \n] {
        if {![regexp {^param\s+(.*)$} [string trim $line] -> rest]} continue
        set fields [regexp -all -inline {\S+} $rest]
        if {[llength $fields] < 2 || ![string is double -strict [lindex $fields end]]} {
            fail "unparsed parameter line: $line"
        }
        lappend out $fields
    }
    return $out
}

# The last 'NAME = number' that a run printed.
proc model_runs::figure {text name} {
    set value ""
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)" $line -> number]} {set value $number}
    }
    if {![string is double -strict $value]} {fail "the run printed no $name"}
    return $value
}

# THE BLOCK RUNS
# Returns the parameter lines for the model: the chain (DAC, gains, injection), the buffer
# with the latch, the bias with the DAC after power-down and range changes, and the noise.
proc model_runs::block_runs {midcode} {
    set lines {}
    set fixture {spice/sinzero.spice benches/fixture.inc benches/drive.inc benches/amplify_hold.inc}
    set text [ngspice [deck chain "Sinzero model parameters from the signal chain" \
        [concat $fixture benches/model_chain.inc] {} "let midcode = $midcode"]]
    lappend lines {*}[params $text]
    set core 1.0
    foreach line $lines {
        if {[lindex $line 0] in {gain_a1 gain_a2 gain_a3 gain_a4}} {set core [expr {$core * [lindex $line 1]}]}
    }
    set big [expr {1.5e-3 * $core}]
    set text [ngspice [deck latch "Sinzero model parameters from the buffer and latch" \
        benches/model_latch.inc [list a 8m big $big]]]
    lappend lines {*}[params $text]
    set text [ngspice [deck wake "Sinzero model parameters from the bias after power-down" \
        benches/model_wake.inc]]
    lappend lines {*}[params $text]
    set text [ngspice [deck noise "Sinzero noise estimate for the model" \
        [concat $fixture benches/noise_sum.inc]]]
    lappend lines [list noise_uv [figure $text input_uvrms]]
    set names {}
    set kept {}
    foreach line $lines {
        set key [lrange $line 0 end-1]
        if {$key in $names} continue
        lappend names $key
        lappend kept $line
    }
    set lines $kept
    foreach name {lsb_fine_mv lsb_coarse_mv dac_zero_fine_mv dac_zero_coarse_mv cal_shift_lsb
                  gain_a1 gain_a2 gain_a3 gain_a4 gain_buffer injection_s2_mv injection_s3_mv
                  injection_s4_mv injection_s5_mv a1_gain_change offset_a1_mv latch_offset_mv
                  latch_delay_ns latch_ref_mv latch_tau_ns ffclk_delay_ns noise_uv wake_dead_ns
                  wake_tau_ns range_tau_ns} {
        if {$name ni $names} {fail "the block runs gave no $name"}
    }
    return $lines
}

proc model_runs::write_params {path lines} {
    set text "# Model parameters from the block runs of this folder\n"
    foreach line $lines {append text [join $line " "] "\n"}
    write_text $path $text
}

proc model_runs::param {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name && [llength $line] == 2} {return [lindex $line 1]}
    }
    fail "no parameter $name"
}
