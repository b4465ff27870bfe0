# expect pd_decisions 0 0
# expect pd_hits 0 0
# expect dead_hits 0 0
# expect awake_hits 11 0
# expect waking_threshold_mv 0.418545 0.000002
# pd falls at 500 ns. The decisions up to 888 ns lie within the 400 ns dead time and read no hit
# although the signal is 2 mV. At 988 ns the DAC scale is 1 - exp(-488 / 900) of code 26's 1.0 mV.
set run build/tests/model_wake
file mkdir $run
set image [file join $run probe.vvp]
if {[catch {exec iverilog -g2012 -o $image model/sinzero.sv tests/cases/model_probe.sv 2>@1} log]} {
    puts "error: iverilog: $log"
    exit 1
}
set output [exec vvp -n $image +params=tests/cases/model_params_quarter.txt +seed=1 +code=26 +signal_mv=2 \
    +pd_until=5 +cycles=20 +trace 2>@1]
puts $output

set pd_decisions 0
set pd_hits 0
set dead_hits 0
set awake_hits 0
set waking "none"
foreach line [split $output \n] {
    if {[regexp {^decision_ns = (\S+) .* threshold_mv = (\S+)} $line -> at threshold]} {
        if {$at < 500} {incr pd_decisions}
        if {$at == 988} {set waking $threshold}
    }
    if {[regexp {^cycle = (\d+) hit = (\d)} $line -> cycle hit]} {
        if {$cycle < 5} {
            incr pd_hits $hit
        } elseif {$cycle < 9} {
            incr dead_hits $hit
        } else {
            incr awake_hits $hit
        }
    }
}
puts "pd_decisions = $pd_decisions"
puts "pd_hits = $pd_hits"
puts "dead_hits = $dead_hits"
puts "awake_hits = $awake_hits"
puts "waking_threshold_mv = $waking"
