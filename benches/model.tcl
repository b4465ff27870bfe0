# Model bench: the model's parameters from block runs at this corner, then the transistors' and
# the model's trip points at the same mid code.
source [file join [file dirname [info script]] model_runs.tcl]
set root $model_runs::root
set dir [model_runs::setup]
cd $root

# TRANSISTOR TRIP POINT
set fixture {spice/sinzero.spice benches/fixture.inc benches/drive.inc}
set text [model_runs::ngspice [model_runs::deck trip "Sinzero trip point at mid code" \
    [concat $fixture benches/model_trip.inc] {calbit 1}]]
set found [model_runs::figure $text found_code]
set mid [model_runs::figure $text mid_code]
set transistor [model_runs::figure $text transistor_trip_mv]

# MODEL PARAMETERS
set lines [model_runs::block_runs $mid]
set params [file join $dir model.params]
model_runs::write_params $params $lines

# MODEL TRIP POINT
# Noise is off, so that the bisection finds the model's own trip point.
set program [file join $dir trip.vvp]
if {[catch {exec iverilog -g2012 -o $program model/sinzero.sv model/trip_tb.sv 2>@1} message]} {
    model_runs::fail "iverilog: $message"
}
if {[catch {exec vvp -n $program +params=$params +seed=1 +noise_uv=0 +code=[expr {int($mid)}]} text]} {
    model_runs::fail "the model's trip run stopped: $text"
}
set model [model_runs::figure $text model_trip_mv]

# FIGURES
proc show {name value} {puts [format "%s = %.6g" $name $value]}
set chain 1.0
foreach name {gain_a1 gain_a2 gain_a3 gain_a4 gain_buffer} {
    set chain [expr {$chain * [model_runs::param $lines $name]}]
}
set delay [model_runs::param $lines latch_delay_ns]
show found_code $found
show mid_code $mid
show transistor_trip_mv $transistor
show model_trip_mv $model
show threshold_gap_mv [expr {abs($model - $transistor)}]
show fine_lsb_mv [model_runs::param $lines lsb_fine_mv]
show coarse_lsb_mv [model_runs::param $lines lsb_coarse_mv]
show chain_gain $chain
show noise_uv [model_runs::param $lines noise_uv]
show latch_delay_ns $delay
show latch_margin_ns [expr {[model_runs::param $lines ffclk_delay_ns] - $delay}]
