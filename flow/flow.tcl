#!/usr/bin/env tclsh

source [file join [file dirname [info script]] reports.tcl]

# SETUP
set root [pwd]
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {fail "$name does not name a folder"}
}
if {![file isdirectory [file join $::env(PDK_ROOT) ihp-sg13g2]]} {fail "PDK_ROOT holds no ihp-sg13g2 kit"}
foreach tool {make yosys openroad sta klayout} {
    if {[auto_execok $tool] eq ""} {fail "$tool is not on PATH"}
}
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set dir [file join [file normalize $::env(SIGNOFF_DIR)] flow]
} else {
    set dir [file join $root build flow]
}
file delete -force $dir
file mkdir $dir

# STOCK FLOW
# make runs in the run folder, so the flow's stray files land there and not in FLOW_HOME.
set log [file join $dir flow.log]
set times [file join $dir time.txt]
set start [clock milliseconds]
set status [catch {
    exec -ignorestderr /usr/bin/time -f "%U %S" -o $times make -C $dir -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] CAL_ROOT=$root WORK_HOME=$dir FLOW_VARIANT=base \
        finish >& $log
}]
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
if {$status} {fail "the flow stopped, see $log"}
if {![regexp {^([\d.]+) ([\d.]+)} [read_text $times] -> user system]} {fail "$times cannot be read"}

set results [file join $dir results ihp-sg13g2 sinzero_cal base]
set reports [file join $dir reports ihp-sg13g2 sinzero_cal base]
set logs [file join $dir logs ihp-sg13g2 sinzero_cal base]

# TIMING AT EACH LIBERTY CORNER
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set libraries [dict create \
    slow [file join $kit sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $kit sg13g2_stdcell_fast_1p32V_m40C.lib]]
set timing_logs {}
dict for {corner library} $libraries {
    set report [file join $dir timing_$corner.log]
    set ::env(CAL_LIB) $library
    set ::env(CAL_NETLIST) [file join $results 6_final.v]
    set ::env(CAL_SPEF) [file join $results 6_final.spef]
    set ::env(CAL_SDC) [file join $root flow sinzero_cal.sdc]
    if {[catch {exec sta -no_init -no_splash -threads 1 -exit [file join $root flow timing.tcl] >& $report}]} {
        fail "OpenSTA failed at the $corner corner, see $report"
    }
    lappend timing_logs $report
}
lassign [worst_slacks $timing_logs] setup hold

# ROUTING AND ANTENNA VIOLATIONS
set route_log [file join $logs 5_2_route.log]
set drc [route_violations $route_log [file join $reports 5_route_drc.rpt]]
set antenna [antenna_violations $route_log]

puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "violations = [expr {$drc + $antenna}]"
puts "run_time_s = [format %.0f $seconds]"
puts "cpu_time_s = [format %.0f [expr {$user + $system}]]"
