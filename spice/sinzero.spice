.subckt sinzero vdda vddd vss inp inn ibias phi_cal phi_amp phi_latch code0 code1 code2 code3 code4 code5 range cal pd hit

* BIAS
Xbias vdda vss ibias pd vbn vbp vcm vcmb idac bias

* CLOCKS AND DAC STEERING
Xclocks vddd vss phi_cal phi_amp phi_latch pd cal range code0 code1 code2 code3 code4 code5
+ s sb e eb rb sel0 sel0b sel1 sel1b sel2 sel2b sel3 sel3b sel4 sel4b sel5 sel5b selcal selcalb rng rngb
+ strobe strobeb ffclk ffrstb clocks

* SIGNAL CHAIN
Xcore vdda vss inp inn vbn vcm vcmb s sb e eb rb a1p a1n corep coren core
* thp raises the threshold, so it feeds the drain of the inp device (a1n)
Xdac vdda vss idac a1n a1p sel0 sel0b sel1 sel1b sel2 sel2b sel3 sel3b sel4 sel4b sel5 sel5b
+ selcal selcalb rng rngb dac
Xbuffer vdda vss corep coren latp latn vbn buffer
Xlatch vdda vss latp latn strobe strobeb q qb vbp latch
Xdecided decided qb q vddd vss sg13g2_nor2b_1   ; q and not qb, so an undecided latch reads as no hit
Xflop hit hitb ffclk decided ffrstb vddd vss sg13g2_dfrbp_1

* WIRE LOADS
Xw_a1p a1p vss cparasitic c=6f          ; DAC outputs run beside A1
Xw_a1n a1n vss cparasitic c=6f
Xw_corep corep vss cparasitic c=3f
Xw_coren coren vss cparasitic c=3f
Xw_latp latp vss cparasitic c=4f
Xw_latn latn vss cparasitic c=4f
Xw_s s vss cparasitic c=12f             ; reset drives span S2 to S5
Xw_sb sb vss cparasitic c=12f
Xw_e e vss cparasitic c=12f
Xw_eb eb vss cparasitic c=12f
Xw_rb rb vss cparasitic c=12f
Xw_strobe strobe vss cparasitic c=4f
Xw_q q vss cparasitic c=3f
Xw_qb qb vss cparasitic c=3f
Xw_strobeb strobeb vss cparasitic c=4f
Xw_ffclk ffclk vss cparasitic c=3f
Xw_ffrstb ffrstb vss cparasitic c=3f
Xw_hitb hitb vss cparasitic c=2f
Xw_decided decided vss cparasitic c=2f
.ends sinzero
