# expect undecided_delay_ns 2.0924 0.0001
# expect undecided_hits 0 0
# expect decided_delay_ns 1.9486 0.0001
# expect decided_hits 10 0
# The latch decides in 1 ns at 100 mV with a 0.5 ns time constant and the flip-flop is clocked
# at 2 ns, so a latch input below 13.5 mV has not decided in time. With the quarter-LSB offset,
# 0.125 mV of signal is 11.25 mV at the latch (chain gain 75) and 0.175 mV is 15 mV.
set run build/tests/model_undecided
file mkdir $run
set stream [open tests/cases/model_params_quarter.txt]
set text [read $stream]
close $stream
set text [regsub -line {^latch_tau_ns .*$} $text {latch_tau_ns 0.5}]
set text [regsub -line {^ffclk_delay_ns .*$} $text {ffclk_delay_ns 2}]
set params [file join $run params.txt]
set stream [open $params w]
puts -nonewline $stream $text
close $stream

set image [file join $run probe.vvp]
if {[catch {exec iverilog -g2012 -o $image model/sinzero.sv tests/cases/model_probe.sv 2>@1} log]} {
    puts "error: iverilog: $log"
    exit 1
}
foreach {name signal} {undecided 0.125 decided 0.175} {
    set output [exec vvp -n $image +params=$params +seed=1 +signal_mv=$signal +cycles=10 +trace 2>@1]
    puts $output
    regexp {delay_ns = (\S+)} $output -> delay
    regexp {hits = (\d+)} $output -> hits
    puts "${name}_delay_ns = $delay"
    puts "${name}_hits = $hits"
}
