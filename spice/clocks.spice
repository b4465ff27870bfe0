.subckt clocks vddd vss phi_cal phi_amp phi_latch pd cal range code0 code1 code2 code3 code4 code5 s sb e eb sel0 sel0b sel1 sel1b sel2 sel2b sel3 sel3b sel4 sel4b sel5 sel5b selcal selcalb rng rngb strobe strobeb ffclk ffrstb

* RESET SWITCH DRIVES
* Each complement is taken one stage earlier from a weaker cell, so s and sb,
* and e and eb, cross near mid-rail.
xcaln cal_n phi_cal vddd vss sg13g2_inv_2    ; sets the s to sb skew
xs s cal_n vddd vss sg13g2_inv_4             ; four TG gates and wiring, tens of fF
xsb sb phi_cal vddd vss sg13g2_inv_2         ; one stage fewer, weaker to match s

* EQUALIZER DELAY
* Long-channel delay cells move by about 1.5 between slow and fast, against
* 2.3 for plain buffers, so three of them and a short one keep the e fall
* 1 to 2 ns after s.
xeqd1 eq_d1 phi_cal vddd vss sg13g2_dlygate4sd3_1  ; 0.30 to 0.46 ns each
xeqd2 eq_d2 eq_d1 vddd vss sg13g2_dlygate4sd3_1
xeqd3 eq_d3 eq_d2 vddd vss sg13g2_dlygate4sd3_1
xeqd4 eq_d4 eq_d3 vddd vss sg13g2_dlygate4sd1_1    ; trims the fast corner above 1 ns
xeqn eq_n phi_cal eq_d4 vddd vss sg13g2_nor2_1     ; e rises with phi_cal, falls with the delayed copy
xe e eq_n vddd vss sg13g2_inv_4                    ; equalizer TG gates
xeb eb phi_cal eq_d4 vddd vss sg13g2_nor2_2        ; one stage fewer than e, slow series pull-up

* DAC SPLIT
xsplit split phi_amp phi_latch vddd vss sg13g2_or2_1   ; drives seven gates
xsel0b sel0b code0 split vddd vss sg13g2_nand2_1       ; a few fF of switch gate
xsel0 sel0 sel0b vddd vss sg13g2_inv_1
xsel1b sel1b code1 split vddd vss sg13g2_nand2_1
xsel1 sel1 sel1b vddd vss sg13g2_inv_1
xsel2b sel2b code2 split vddd vss sg13g2_nand2_1
xsel2 sel2 sel2b vddd vss sg13g2_inv_1
xsel3b sel3b code3 split vddd vss sg13g2_nand2_1
xsel3 sel3 sel3b vddd vss sg13g2_inv_1
xsel4 sel4 code4 split vddd vss sg13g2_nand2b_1        ; sel4 stays high outside amplify and latch
xsel4b sel4b sel4 vddd vss sg13g2_inv_1
xsel5b sel5b code5 split vddd vss sg13g2_nand2_1
xsel5 sel5 sel5b vddd vss sg13g2_inv_1
xselcal selcal cal split vddd vss sg13g2_nand2_1
xselcalb selcalb selcal vddd vss sg13g2_inv_1

* RANGE
xrngb rngb range vddd vss sg13g2_inv_1          ; static, mirror switch gates
xrng rng rngb vddd vss sg13g2_inv_1

* STROBE AND FLIP-FLOP CONTROL
xffrstb ffrstb pd vddd vss sg13g2_inv_1            ; flip-flop reset and strobe gate
xstrobeb strobeb phi_latch ffrstb vddd vss sg13g2_nand2_2  ; latch reset and tail switches
xstrobe strobe strobeb vddd vss sg13g2_inv_2

* FLIP-FLOP CLOCK
* Six long-channel delay cells and a short one give 1.6 ns at ff 1.32 V -20 C and
* 3.3 ns at ss 1.08 V 85 C, after the latch has decided and before the 20 MS/s
* strobe ends.
xffd1 ff_d1 phi_latch vddd vss sg13g2_dlygate4sd3_1  ; 0.29 to 0.43 ns rising each
xffd2 ff_d2 ff_d1 vddd vss sg13g2_dlygate4sd3_1
xffd3 ff_d3 ff_d2 vddd vss sg13g2_dlygate4sd3_1
xffd4 ff_d4 ff_d3 vddd vss sg13g2_dlygate4sd3_1
xffd5 ff_d5 ff_d4 vddd vss sg13g2_dlygate4sd3_1
xffd6 ff_d6 ff_d5 vddd vss sg13g2_dlygate4sd3_1
xffclk ffclk ff_d6 vddd vss sg13g2_dlygate4sd1_1  ; one flip-flop clock pin

.ends clocks
