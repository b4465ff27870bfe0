# Calibration bench: the model's parameters from block runs at this corner, then the logic's
# start-up calibration around the model for offsets from -1.5 to +1.5 mV.
source [file join [file dirname [info script]] model_runs.tcl]
set root $model_runs::root
set dir [model_runs::setup]
cd $root

# MODEL PARAMETERS
# No transistor search runs here, so the chain's extra threshold point is code 32.
set lines [model_runs::block_runs 32]
set params [file join $dir model.params]
model_runs::write_params $params $lines

# CALIBRATION RUNS
set status [catch {exec tclsh model/calibration.tcl $params [file join $dir logic] 2>@1} text]
puts $text
if {$status} {model_runs::fail "the calibration runs stopped"}
