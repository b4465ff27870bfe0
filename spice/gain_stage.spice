.subckt gain_stage vdda vss inp inn outp outn vbn

* INPUT PAIR
XM1 outn inp tail vss sg13_lv_nmos w=4u l=0.3u ng=2  ; near weak inversion at 6 uA for gm, small gate load on the coupling pair
XM2 outp inn tail vss sg13_lv_nmos w=4u l=0.3u ng=2  ; near weak inversion at 6 uA for gm, small gate load on the coupling pair

* LOADS
XR1 vdda outn vss rppd w=0.5u l=105u  ; about 53 kohm, gain near 5.5, so the chain gains 50 at fast, outputs 0.73 V at slow
XR2 vdda outp vss rppd w=0.5u l=105u  ; about 53 kohm, gain near 5.5, so the chain gains 50 at fast, outputs 0.73 V at slow

* TAIL
XM3 tail vbn vss vss sg13_lv_nmos w=1u l=1u m=12  ; 12 uA from 12 vbn units
.ends
