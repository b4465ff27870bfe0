.subckt clocks vddd vss phi_cal phi_amp phi_latch pd cal range code0 code1 code2 code3 code4 code5 s sb e eb rb sel0 sel0b sel1 sel1b sel2 sel2b sel3 sel3b sel4 sel4b sel5 sel5b selcal selcalb rng rngb strobe strobeb ffclk ffrstb

* RESET SWITCH DRIVES
* pd holds every drive in the calibrate state. Each NOR takes phi_cal on its output-side PMOS,
* so the series PMOS that pd drives is already charged when phi_cal falls.
xcaln cal_n pd phi_cal vddd vss sg13g2_nor2_2    ; slow series pull-up, so it drives gate inputs only
xcaleq cal_eq pd phi_cal vddd vss sg13g2_nor2_2  ; own copy for the equalizer, halves the load on cal_n
xcal cal_p cal_n vddd vss sg13g2_inv_2           ; light load, sets the s to sb skew
xs s cal_n vddd vss sg13g2_inv_4                 ; four TG gates and wiring, tens of fF
xsb sb cal_p vddd vss sg13g2_inv_4               ; same load as s

* EQUALIZER DELAY
* The equalizer opens 0.3 to 0.8 ns after the small gates over the corners and crossings,
* and both halves are off at least 0.55 ns before phi_amp starts to rise at 20 MS/s. With
* 0.3 ns at fast the small gates' charge was not yet shared and the residual offset nearly
* doubled.
xeqd1 eq_d1 cal_eq vddd vss sg13g2_dlygate4sd3_1  ; long channel, spreads less over the corners than buffers
xeqd2 eq_d2 eq_d1 vddd vss sg13g2_dlygate4sd1_1   ; short, keeps the fast corner near 0.4 ns
xeq eq eq_d2 cal_eq vddd vss sg13g2_nand2_2       ; delayed input on the output-side NMOS, drives two wide inverters
xeqb eq_b eq vddd vss sg13g2_inv_4                ; input of the e driver
xe e eq_b vddd vss sg13g2_inv_8                   ; four equalizer NMOS gates of 3/0.3 um and wiring
xeb eb eq vddd vss sg13g2_inv_8                   ; one wide PMOS pull-up for the half that conducts near vcm

* OUTPUT RESET
* rb is low for the first 1.5 to 2.5 ns of calibrate and shorts each gain stage's outputs, so
* the swing that an overload leaves on A2 to A4 is gone before their loads settle the stored
* offset. In power-down cal_r stays low and the chain's end stays low, so rb stays high.
xcalr cal_r pd phi_cal vddd vss sg13g2_nor2_1   ; own copy, so the small gates' drive keeps its load and timing
xrstd1 reset_d1 cal_r vddd vss sg13g2_dlygate4sd3_1
xrstd2 reset_d2 reset_d1 vddd vss sg13g2_dlygate4sd3_1
xrstd3 reset_d3 reset_d2 vddd vss sg13g2_dlygate4sd3_1
xrstd4 reset_d4 reset_d3 vddd vss sg13g2_dlygate4sd3_1
xrstd5 reset_d5 reset_d4 vddd vss sg13g2_dlygate4sd3_1
xrstn reset_n cal_r reset_d5 vddd vss sg13g2_nand2b_1  ; low while calibrate has started and the delayed edge has not
xrsti reset reset_n vddd vss sg13g2_inv_1
xrb rb reset vddd vss sg13g2_inv_4                      ; three PMOS gates of 4/0.3 um and wiring along the core

* DAC SPLIT
xsplitn split_n phi_amp phi_latch ffrstb vddd vss sg13g2_o21ai_1  ; OR2 gated by pd, so the split stays equal in power-down
xsplit split split_n vddd vss sg13g2_inv_1                         ; drives seven gates, as the OR2's own output stage did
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
xffrstb ffrstb pd vddd vss sg13g2_inv_1            ; flip-flop reset, strobe and DAC split gate
xstrobeb strobeb phi_latch ffrstb vddd vss sg13g2_nand2_2  ; latch reset and tail switches
xstrobe strobe strobeb vddd vss sg13g2_inv_2

* FLIP-FLOP CLOCK
* Six long-channel delay cells and a short one after the strobe give 1.6 ns at ff 1.32 V
* -20 C and 3.5 ns at ss 1.08 V 85 C from phi_latch, after the latch has decided and before
* the 20 MS/s strobe ends.
xffd1 ff_d1 strobe vddd vss sg13g2_dlygate4sd3_1     ; from the strobe, so static in power-down; 0.29 to 0.43 ns rising each
xffd2 ff_d2 ff_d1 vddd vss sg13g2_dlygate4sd3_1
xffd3 ff_d3 ff_d2 vddd vss sg13g2_dlygate4sd3_1
xffd4 ff_d4 ff_d3 vddd vss sg13g2_dlygate4sd3_1
xffd5 ff_d5 ff_d4 vddd vss sg13g2_dlygate4sd3_1
xffd6 ff_d6 ff_d5 vddd vss sg13g2_dlygate4sd3_1
xffclk ffclk ff_d6 vddd vss sg13g2_dlygate4sd1_1  ; one flip-flop clock pin

.ends clocks
