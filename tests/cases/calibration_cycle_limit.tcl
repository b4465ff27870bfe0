# expect-error no cal_done within 300 cycles
# expect status 1 0
set status [catch {
    exec tclsh model/calibration.tcl tests/cases/model_params_example.txt build/tests/calibration_cycle_limit \
        --cycle-limit 300 2>@1
} output]
puts $output
puts "status = $status"
