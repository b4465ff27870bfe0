# expect fine_threshold_mv 1.0 0.000002
# expect rising_threshold_mv 3.441831 0.000002
# expect falling_threshold_mv 2.782002 0.000002
# expect coarse_threshold_mv 4.2 0.000002
# Code 26 is 10 LSB, 1.0 mV fine and 4.0 mV plus a 0.2 mV zero coarse. range rises at 1000 ns
# and falls at 1400 ns with a 200 ns time constant. At 1288 ns the LSB is 0.4 - 0.3 exp(-1.44)
# and the zero 0.2 - 0.2 exp(-1.44). At 1488 ns both fall from their values at 1400 ns by
# exp(-0.44). A run that is coarse from time 0 starts settled.
set run build/tests/model_range_settling
file mkdir $run
set stream [open tests/cases/model_params_quarter.txt]
set text [read $stream]
close $stream
set params [file join $run params.txt]
set stream [open $params w]
puts -nonewline $stream [regsub -line {^dac_zero_coarse_mv .*$} $text {dac_zero_coarse_mv 0.2}]
close $stream

set image [file join $run probe.vvp]
if {[catch {exec iverilog -g2012 -o $image model/sinzero.sv tests/cases/model_probe.sv 2>@1} log]} {
    puts "error: iverilog: $log"
    exit 1
}

proc threshold_at {output time} {
    foreach line [split $output \n] {
        if {[regexp {^decision_ns = (\S+) .* threshold_mv = (\S+)} $line -> at threshold] && $at == $time} {
            return $threshold
        }
    }
    return "none"
}

set output [exec vvp -n $image +params=$params +seed=1 +code=26 +coarse_from=10 +coarse_until=14 +cycles=16 +trace 2>@1]
puts $output
puts "fine_threshold_mv = [threshold_at $output 988]"
puts "rising_threshold_mv = [threshold_at $output 1288]"
puts "falling_threshold_mv = [threshold_at $output 1488]"

set output [exec vvp -n $image +params=$params +seed=1 +code=26 +coarse_from=0 +coarse_until=4 +cycles=2 +trace 2>@1]
puts $output
puts "coarse_threshold_mv = [threshold_at $output 88]"
