proc fail {text} {
    puts "error: $text"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {fail "$path was not written"}
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# The lines between '== NAME' and the next '== ' line of a timing log.
proc section {text name path} {
    if {![regexp "(?n)^== $name\n((?:(?!== ).*\n)*)== " $text -> body]} {fail "$path has no $name section"}
    return $body
}

# {setup hold} worst slacks of one corner's timing log, whose check_setup must be clean.
proc corner_slacks {path} {
    set text [read_text $path]
    if {[regexp -line {^(Error|\[ERROR)} $text]} {fail "$path holds an error"}
    if {[string trim [section $text check_setup $path]] ne ""} {fail "check_setup is not clean in $path"}
    set slacks {}
    foreach {name side} {setup max hold min} {
        if {![regexp -line "^worst slack $side (-?\\d+(?:\\.\\d+)?)\$" [section $text $name $path] -> slack]} {
            fail "$path gives no worst $name slack"
        }
        lappend slacks $slack
    }
    return $slacks
}

# {setup hold}, the worst of each over the corners' timing logs.
proc worst_slacks {paths} {
    if {![llength $paths]} {fail "no timing log to read"}
    set setup {}
    set hold {}
    foreach path $paths {
        lassign [corner_slacks $path] corner_setup corner_hold
        lappend setup $corner_setup
        lappend hold $corner_hold
    }
    return [list [tcl::mathfunc::min {*}$setup] [tcl::mathfunc::min {*}$hold]]
}

# Routing violations left by the detailed router, which its log and its DRC report must agree on.
proc route_violations {log_path report_path} {
    set counts [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} [read_text $log_path]]
    if {![llength $counts]} {fail "$log_path gives no violation count"}
    set count [lindex $counts end]
    set listed [regexp -all -line {^violation type:} [read_text $report_path]]
    if {$listed != $count} {fail "$log_path counts $count violations and $report_path lists $listed"}
    return $count
}

# Nets that break the antenna rule at the router's last check.
proc antenna_violations {log_path} {
    set counts [regexp -all -inline -line {\[INFO ANT-0002\] Found (\d+) net violations\.} [read_text $log_path]]
    if {![llength $counts]} {fail "$log_path gives no antenna check"}
    return [lindex $counts end]
}
