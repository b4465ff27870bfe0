Sinzero core chain gain in the amplify state, biased by the bias block and loaded by the buffer
* SUPPLIES AND BIAS
* The bias block makes vbn, vbp and the reset levels from the bench reference, as in the
* discriminator, so the levels follow the corner.
.include ../spice/bias.spice
.include ../spice/buffer.spice
Vdda vdda 0 {vdd}
Iref ibias 0 5u
Cref ibias 0 1p
Vpd pd 0 0
Xbias vdda 0 ibias pd vbn vbp vcm vcmb idac bias
Xw_idac idac 0 cparasitic c=5p                 ; the DAC's gate load on the replica

* SWITCH DRIVES
* Calibrate ends at 45 ns in every 100 ns cycle, the equalizer 0.5 ns later, with the
* 100 ps edges and full swing of the clocks block's standard cells.
.param tcyc=100n
Vs s 0 PULSE({vdd} 0 45n 100p 100p 54.8n {tcyc})
Vsb sb 0 PULSE(0 {vdd} 45n 100p 100p 54.8n {tcyc})
Ve e 0 PULSE({vdd} 0 45.5n 100p 100p 54.3n {tcyc})
Veb eb 0 PULSE(0 {vdd} 45.5n 100p 100p 54.3n {tcyc})
* the output reset for the first 2 ns of every calibrate after the first
Vrb rb 0 PULSE({vdd} 0 {tcyc} 100p 100p 1.8n {tcyc})

* PIXEL
* A 0.5 mV differential step at 48 ns with 1 ns edges, positive in the first cycle and
* negative in the second, through 2 kohm a side.
.param vcmi=0.7 step=0.5m
Vpix_p src_p 0 PWL(0 {vcmi} 48n {vcmi} 49n {vcmi+step/4} 97n {vcmi+step/4} 98n {vcmi}
+ 148n {vcmi} 149n {vcmi-step/4} 197n {vcmi-step/4} 198n {vcmi})
Vpix_n src_n 0 PWL(0 {vcmi} 48n {vcmi} 49n {vcmi-step/4} 97n {vcmi-step/4} 98n {vcmi}
+ 148n {vcmi} 149n {vcmi+step/4} 197n {vcmi+step/4} 198n {vcmi})
Rsrc_p src_p inp 2k
Rsrc_n src_n inn 2k

* CORE AND ITS LOAD
Xcore vdda 0 inp inn vbn vcm vcmb s sb e eb rb a1p a1n outp outn core
Xbuffer vdda 0 outp outn latp latn vbn buffer

.control
* The step's half amplitude on each side is step/4, so the differential input is step/2 a
* cycle and step between the two cycles. Injection at the switch edges is the same in both
* cycles and drops out of the difference.
save outp outn
set transient_case = "the gain run"
set transient_end = 200n
tran 0.1n 200n
.include transient_reached.inc
let out = v(outp) - v(outn)
meas tran first_before find out at=47.5n
meas tran first_after find out at=85n
meas tran second_before find out at=147.5n
meas tran second_after find out at=185n
if (first_after eq 0) or (second_after eq 0)
  echo "error: the output was not measured"
  quit 1
end
let gain = ((first_after - first_before) - (second_after - second_before))/0.5m
echo "chain_gain = $&gain"
.endc
.end
