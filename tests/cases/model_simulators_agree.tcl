# expect probe_lines 114 0
# expect calibration_lines 409 0
# expect differing_lines 0 0
# Icarus and Verilator run the same seeds through the probe (pd, range changes and noise near
# the threshold) and through the calibration bench, and every printed line must match. The probe
# prints 58 cycles, 55 decisions after pd and its hit count. The calibration bench prints 402
# decisions up to 1 ns after the 400th clock edge from reset release, and seven figures.
# Verilator's own closing lines start with a dash and are left out.
set run build/tests/model_simulators_agree
file delete -force $run
file mkdir $run
foreach tool {iverilog vvp verilator} {
    if {[auto_execok $tool] eq ""} {
        puts "error: $tool is not on PATH"
        exit 1
    }
}

# BUILDS
set benches {
    probe {tests/cases/model_probe.sv}
    calibration {rtl/sinzero_cal.sv model/calibration_tb.sv}
}
foreach {name sources} $benches {
    set top [expr {$name eq "probe" ? "model_probe" : "calibration_tb"}]
    if {[catch {exec iverilog -g2012 -o $run/$name.vvp model/sinzero.sv {*}$sources 2>@1} log]} {
        puts "error: iverilog did not build the $name bench: $log"
        exit 1
    }
    # The model's file does not carry its module's name, so it goes in as a library file. The
    # logic has no timescale of its own and takes the project's 1 ns.
    if {[catch {
        exec verilator --binary -Wall -j 1 --no-sched-zero-delay --timescale 1ns/1ps --top-module $top \
            --Mdir $run/$name -o $name -v model/sinzero.sv {*}$sources >& $run/$name.verilator.log
    }]} {
        puts "error: verilator did not build the $name bench, see $run/$name.verilator.log"
        exit 1
    }
}

# RUNS
set runs {
    probe {+params=tests/cases/model_params_example.txt +seed=7 +code=26 +signal_mv=1.4 +pd_until=3
           +coarse_from=20 +coarse_until=30 +cycles=58 +trace}
    calibration {+params=tests/cases/model_params_example.txt +seed=1003 +offset_mv=-0.7 +trace}
}
set differing 0
foreach {name plusargs} $runs {
    set icarus [split [exec vvp -n $run/$name.vvp {*}$plusargs 2>@1] \n]
    set verilator [lsearch -all -inline -not -glob [split [exec $run/$name/$name {*}$plusargs 2>@1] \n] {- *}]
    set lines [expr {max([llength $icarus], [llength $verilator])}]
    for {set index 0} {$index < $lines} {incr index} {
        if {[lindex $icarus $index] ne [lindex $verilator $index]} {
            if {$differing < 5} {puts "differs: '[lindex $icarus $index]' against '[lindex $verilator $index]'"}
            incr differing
        }
    }
    puts "${name}_lines = [llength $icarus]"
}
puts "differing_lines = $differing"
