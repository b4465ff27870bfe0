current_design sinzero_cal

# CLOCK
# phi_cal at 20 MS/s, the stretch rate, which covers 10 MS/s.
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS, LOADS AND DERATES
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
# hit comes from the discriminator's flip-flop, clocked 2 to 4.5 ns after the strobe at 44 ns
# and valid 5 ns after it, so it settles 1 ns before the next phi_cal edge.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 49.0 [get_ports hit]
set_input_delay {*}$outside -min 46.0 [get_ports hit]

# thr, range, pd and rst_n change in the phi_cal domain, away from the edge.
set controls [get_ports {thr[*] range pd rst_n}]
set_input_delay {*}$outside -max 25.0 $controls
set_input_delay {*}$outside -min 0.0 $controls

# code and cal must settle before phi_amp rises at 24 ns and splits the DAC.
set_output_delay {*}$outside -max 26.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
