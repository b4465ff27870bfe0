# A stand-in for the folder that `make crossings` leaves: every row of the configuration at
# every extreme and passive corner, each with value 0, and one deck whose core is extracted.
proc spec_names {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    set names {}
    set in_spec 0
    foreach line [split $text \n] {
        if {[string match {\[*} $line]} {set in_spec [expr {[string trim $line] eq {[[spec]]}}]}
        if {$in_spec && [regexp {^name = "([^"]+)"} $line -> name]} {lappend names $name}
    }
    return $names
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

proc crossings_run {run {skip {}} {status "met on the schematic"}} {
    file delete -force $run
    write_file $run/commit "abc1234\n"
    set rows [concat [spec_names signoff/sinzero.limits.toml] [spec_names signoff/sinzero.toml]]
    foreach {group corners} {extremes {ss_hot ss_high_cold ss_high_hot ff_low_hot ff_low_cold ff_cold}
                             passives {tt_wcs tt_bcs}} {
        set values "row,where,value,unit,netlist\n"
        foreach row $rows {
            foreach corner $corners {
                if {"$row $corner" eq $skip} {continue}
                append values "$row,\"$corner, sigma of 30 samples\",0.0,,schematic\n"
            }
        }
        write_file $run/$group/spec/values.csv $values
        write_file $run/$group/spec/table.md [join [list \
            "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |" \
            "|---|---|---|---|---|---|---|---|" \
            "| Cycles with hit asserted while pd is high | at most 0 | 0 |  | ss_hot | 0 | 0 | $status |"] \n]
        write_file $run/$group/spec/function/[lindex $corners 0]/cells.spice "* core, extracted by Magic\n"
    }
}
