# expect upper_hit_rate 0.8413 0.06
# expect lower_hit_rate 0.1587 0.06
# expect noise_rms_mv 0.1 0.012
# 100 uV of noise against inputs of +0.1 and -0.1 mV (the quarter-LSB offset included) gives hit
# rates of 0.8413 and 0.1587. Over 400 decisions each, the tolerances are about 3.3 sigma.
set run build/tests/model_noise
file mkdir $run
set image [file join $run probe.vvp]
if {[catch {exec iverilog -g2012 -o $image model/sinzero.sv tests/cases/model_probe.sv 2>@1} log]} {
    puts "error: iverilog: $log"
    exit 1
}

set sum 0.0
set squares 0.0
set count 0
foreach {name signal seed} {upper 0.075 11 lower -0.125 12} {
    set output [exec vvp -n $image +params=tests/cases/model_params_quarter.txt +seed=$seed +noise_uv=100 \
        +signal_mv=$signal +cycles=400 +trace 2>@1]
    set inputs {}
    foreach line [split $output \n] {
        if {[regexp {input_mv = (\S+)} $line -> input]} {lappend inputs $input}
    }
    regexp {hits = (\d+)} $output -> hits
    set mean [expr {[tcl::mathop::+ {*}$inputs] / double([llength $inputs])}]
    foreach input $inputs {
        set squares [expr {$squares + ($input - $mean) ** 2}]
        incr count
    }
    puts "${name}_decisions = [llength $inputs]"
    puts "${name}_hit_rate = [expr {$hits / 400.0}]"
}
puts "noise_rms_mv = [expr {sqrt($squares / ($count - 2))}]"
