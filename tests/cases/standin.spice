* Behavioural stand-in for the discriminator with known figures, used only to test the benches'
* measurement code. It stores the input at calibrate on an ideal hold, so it autozeroes exactly.
.subckt sinzero vdda vddd vss inp inn ibias phi_cal phi_amp phi_latch code0 code1 code2 code3 code4 code5 range cal pd hit

* AUTOZERO
Bdiff diff vss V = v(inp) - v(inn)
Shold diff held phi_cal vss hold_switch
Chold held vss 1p
Rleak held vss 1e12
.model hold_switch sw vt=0.5 vh=0.05 ron=10 roff=1e18
Bsignal signal vss V = v(diff) - v(held)

* MEMORY
* The last cycle's signal is sampled while phi_amp is high and passed on during calibrate.
* A share of it, and of the stored reset level, shifts the next decision and the core output.
Slast signal last phi_amp vss hold_switch
Clast last vss 1p
Rlast last vss 1e12
Blast_copy last_copy vss V = v(last)
Sprevious last_copy previous phi_cal vss hold_switch
Cprevious previous vss 1p
Rprevious previous vss 1e12
Bmemory memory vss V = memory_share*v(previous) + memory_even*abs(v(previous)) + memory_reset*v(held)

* THRESHOLD
Bcode code vss V = w0*(v(code0) > 0.5*v(vddd) ? 1 : 0) + w1*(v(code1) > 0.5*v(vddd) ? 1 : 0)
+ + w2*(v(code2) > 0.5*v(vddd) ? 1 : 0) + w3*(v(code3) > 0.5*v(vddd) ? 1 : 0)
+ + w4*(v(code4) > 0.5*v(vddd) ? 1 : 0) + w5*(v(code5) > 0.5*v(vddd) ? 1 : 0)
Bthreshold threshold vss V = (v(code) - 16 - cal_step*(v(cal) > 0.5*v(vddd) ? 1 : 0))
+ * lsb * v(awake) * (1 + (range_ratio - 1)*v(coarse)) + residual + pixel_leak*v(held)

* LATCH AND FLIP-FLOP
* The latch takes the decision while phi_latch is high and the flip-flop clock is still
* low, and hit copies it while the clock is high. The winning latch output falls, and the
* strobe ends, one decision delay after each edge of phi_latch.
Bdecision decision vss V = v(vddd) * (polarity*(v(signal) + v(memory) - v(threshold)) > 0 ? 1 : 0)
Tclock phi_latch vss ffclk vss z0=1meg td={clock_delay}
Rclock ffclk vss 1meg
Tone phi_latch vss late_one vss z0=1meg td={decision_delay_one}
Rone late_one vss 1meg
Tzero phi_latch vss late_zero vss z0=1meg td={decision_delay_zero}
Rzero late_zero vss 1meg
Btrack track vss V = (v(phi_latch) > 0.5*v(vddd) && v(ffclk) < 0.5*v(vddd)) ? 1 : 0
Slatch decision latched track vss hold_switch
Clatched latched vss 1p
Rlatched latched vss 1e12
Blatch latch vss V = v(latched)
Sflop latch flop ffclk vss hold_switch
Cflop flop vss 1p
Rflop flop vss 1e12
Bhit hit vss V = v(vddd) * (v(flop) > 0.5*v(vddd) ? 1 : 0)
+ * (v(pd) > 0.5*v(vddd) ? 1 - pd_clears : 1)
Bq q vss V = v(vddd) * (v(latched) < 0.5*v(vddd) && v(late_zero) > 0.5*v(vddd) ? 0 : 1)
Bqb qb vss V = v(vddd) * (v(latched) > 0.5*v(vddd) && v(late_one) > 0.5*v(vddd) ? 0 : 1)
Bstrobeb strobeb vss V = v(vddd) - (v(latched) > 0.5*v(vddd) ? v(late_one) : v(late_zero))

* RESET SWITCH DRIVES
* The small gates follow phi_cal after small_delay, and each half of the equalizer after its
* own delay. eq_stuck holds the equalizer closed.
Tsmall phi_cal vss s vss z0=1meg td={small_delay}
Rsmall s vss 1meg
Bsb sb vss V = v(vddd) - v(s)
Te phi_cal vss e_line vss z0=1meg td={e_delay}
Re e_line vss 1meg
Be e vss V = max(v(e_line), eq_stuck*v(vddd))
Teb phi_cal vss eb_line vss z0=1meg td={eb_delay}
Reb eb_line vss 1meg
Beb eb vss V = v(vddd) - v(eb_line)

* ANALOG OUTPUTS
Blatp latp_source vss V = 0.45 + 0.5*chain_gain*(v(signal) - v(threshold) - analog_shift)
Blatn latn_source vss V = 0.45 - 0.5*chain_gain*(v(signal) - v(threshold) - analog_shift)
Rlatp latp_source latp 1k
Rlatn latn_source latn 1k
Clatp latp vss 1p
Clatn latn vss 1p
Ba1p a1p vss V = 0.6 + 0.5*3.2*(v(amplified) - v(threshold))
Ba1n a1n vss V = 0.6 - 0.5*3.2*(v(amplified) - v(threshold))

* COUPLING PAIRS
* Pair k holds d_k, which decays from 10 mV with time constant tau_k once calibrate starts at
* 100 ns, on top of G_k times the signal while phi_amp is high.
Bd1 d1 vss V = 10m*(time < 100n ? 1 : exp(-(time - 100n)/tau1))
Bd2 d2 vss V = 10m*(time < 100n ? 1 : exp(-(time - 100n)/tau2))
Bd3 d3 vss V = 10m*(time < 100n ? 1 : exp(-(time - 100n)/tau3))
Bd4 d4 vss V = 10m*(time < 100n ? 1 : exp(-(time - 100n)/tau4))
Bamplified amplified vss V = (v(signal) + v(memory))*(v(phi_amp) > 0.5*v(vddd) ? 1 : 0)
Xcore vss amplified d1 d2 d3 d4 corep coren standin_core

Xlatch vss standin_latch_pair
Xbuffer vss standin_pair

* WAKE
* After pd falls the bias levels and the DAC current rise with tau_wake. Setting range moves
* idac and the DAC current with tau_coarse, clearing it with tau_fine.
Bawake_source awake_source vss V = v(pd) > 0.5*v(vddd) ? 0 : 1
Rawake awake_source awake 1k
Cawake awake vss {tau_wake/1k}
Brange_source range_source vss V = v(range) > 0.5*v(vddd) ? 1 : 0
Rcoarse_rise range_source coarse_rise 1k
Ccoarse_rise coarse_rise vss {tau_coarse/1k}
Rcoarse_fall range_source coarse_fall 1k
Ccoarse_fall coarse_fall vss {tau_fine/1k}
Bcoarse coarse vss V = v(range) > 0.5*v(vddd) ? v(coarse_rise) : v(coarse_fall)
Bvbn vbn vss V = 0.3*v(awake)
Bvbp vbp vss V = v(vdda) - 0.5*v(awake)
Bvcm vcm vss V = 0.65*v(awake)
Bvcmb vcmb vss V = 0.42*v(awake)
Bidac idac vss V = v(vdda) - 0.5*v(awake) - 0.05*v(coarse)
* the DAC current flows in one deep-triode device, in proportion to its drain voltage, and
* not from vdda, so the supply loads stay as they were
Bdac_source dac_source vss V = 1.2
Bdac_drain dac_drain vss V = 1.2 - 5m*v(awake)*(1 + 3*v(coarse))
Xdac dac_source vss dac_drain standin_dac

* SUPPLY LOADS
Ranalog vdda vss 12k
Rreference vdda ibias 100k
Rdigital vddd vss 240k
.ends sinzero

.subckt standin_core vss signal d1 d2 d3 d4 corep coren
Bx2p x2p vss V = 0.6 - 0.5*v(d1) + 0.5*plate1*3.2*v(signal)
Bx2n x2n vss V = 0.6 + 0.5*v(d1) - 0.5*plate1*3.2*v(signal)
Ba2p a2p vss V = 0.6 + 0.5*(gain2*v(signal) + v(d2))
Ba2n a2n vss V = 0.6 - 0.5*(gain2*v(signal) + v(d2))
Bx3p x3p_source vss V = 0.6 + 0.5*plate2*gain2*v(signal)
Rx3p x3p_source x3p 10k
Cx3p x3p vss 20f
Bx3n x3n vss V = 0.6 - 0.5*plate2*gain2*v(signal)
Ba3p a3p vss V = 0.6 + 0.5*(gain3*v(signal) + v(d3))
Ba3n a3n vss V = 0.6 - 0.5*(gain3*v(signal) + v(d3))
Bx4p x4p vss V = 0.6 + 0.5*plate3*gain3*v(signal)
Bx4n x4n vss V = 0.6 - 0.5*plate3*gain3*v(signal)
Ba4p a4p vss V = 0.6 + 0.5*(gain4*v(signal) + v(d4))
Ba4n a4n vss V = 0.6 - 0.5*(gain4*v(signal) + v(d4))
* named like the discriminator's input devices, so the bench can read their drawn shifts
Xa1 vss standin_pair
Bcorep corep vss V = 0.9 + 0.5*plate4*gain4*v(signal)
Bcoren coren vss V = 0.9 - 0.5*plate4*gain4*v(signal)
.ends standin_core

.subckt standin_pair vss
Xm1 vss vss vss vss sg13_lv_nmos w=1u l=1u
Xm2 vss vss vss vss sg13_lv_nmos w=1u l=1u
.ends standin_pair

* named like the DAC's output switches, so the bench can read their currents
.subckt standin_dac source vss drain
Xm6 drain vss source source sg13_lv_pmos w=1u l=1u
Xm8 vss vss vss source sg13_lv_pmos w=1u l=1u
Xm9 vss vss vss source sg13_lv_pmos w=1u l=1u
Xm11 vss vss vss source sg13_lv_pmos w=1u l=1u
Xm12 vss vss vss source sg13_lv_pmos w=1u l=1u
Xm14 vss vss vss source sg13_lv_pmos w=1u l=1u
Xm15 vss vss vss source sg13_lv_pmos w=1u l=1u
Xm17 vss vss vss source sg13_lv_pmos w=1u l=1u
Xm18 vss vss vss source sg13_lv_pmos w=1u l=1u
Xm20 vss vss vss source sg13_lv_pmos w=1u l=1u
Xm21 vss vss vss source sg13_lv_pmos w=1u l=1u
Xm23 vss vss vss source sg13_lv_pmos w=1u l=1u
Xm24 vss vss vss source sg13_lv_pmos w=1u l=1u
Xm26 vss vss vss source sg13_lv_pmos w=1u l=1u
Xm27 vss vss vss source sg13_lv_pmos w=1u l=1u
.ends standin_dac

.subckt standin_latch_pair vss
Xinp vss vss vss vss sg13_lv_pmos w=1u l=1u
Xinn vss vss vss vss sg13_lv_pmos w=1u l=1u
.ends standin_latch_pair

.param tau1=5n tau2=5n tau3=5n tau4=5n gain2=14 gain3=60 gain4=300
* share of each stage's output that reaches the floating plate after it in amplify
.param plate1=0.9 plate2=0.8 plate3=0.7 plate4=0.6
.param w0=1 w1=2 w2=4 w3=8 w4=16 w5=32
.param lsb=0.125m range_ratio=4 cal_step=0.5 residual=0 pixel_leak=0
.param polarity=1 chain_gain=120 analog_shift=0
.param memory_share=0 memory_even=0 memory_reset=0
.param clock_delay=2.5n decision_delay_one=1n decision_delay_zero=1n
.param small_delay=0.2n e_delay=0.7n eb_delay=0.9n eq_stuck=0
.param tau_wake=315n tau_coarse=450n tau_fine=215n pd_clears=1
