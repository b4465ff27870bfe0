* SUPPLIES AND REFERENCE
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vdrv vdrv 0 {vdd}
Iref ibias 0 5u
Cref ibias 0 1p                 ; pad and wiring of the reference pin

* PHASE CLOCKS THROUGH DRIVERS
* The sources' edges are 100 ps, near the drivers' own, so each driver switches between the two
* breakpoints of its source's edge. With 1 ns ramps the latch driver switched halfway up its
* ramp, far from a breakpoint, and the solver stopped there ('timestep too small') at ss,
* 1.32 V, -20 C.
Vcal_src cal_src 0 PULSE({vdd} 0 {tcal} 0.1n 0.1n {tcyc-tcal-1.1n} {tper})
Vamp_src amp_src 0 PULSE(0 {vdd} {tamp} 0.1n 0.1n {tlat-tamp-0.1n} {tper})
Vlat_src lat_src 0 PULSE(0 {vdd} {tlat} 0.1n 0.1n {tend-tlat-0.1n} {tper})
Xdrv_cal phi_cal cal_src vdrv 0 sg13g2_buf_4
Xdrv_amp phi_amp amp_src vdrv 0 sg13g2_buf_4
Xdrv_lat phi_latch lat_src vdrv 0 sg13g2_buf_4

* DISCRIMINATOR
Xdut vdda vddd 0 inp inn ibias phi_cal phi_amp phi_latch code0 code1 code2 code3 code4 code5
+ range cal pd hit sinzero
Chit hit 0 10f
