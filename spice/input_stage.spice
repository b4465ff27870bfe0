.subckt input_stage vdda vss inp inn outp outn vbn

* PAIR
XM1 outn inp tail vss sg13_lv_nmos w=6u l=0.5u ng=2  ; gm1 about 230 uS at 13.5 uA, gm/Id kept near 17 for coarse INL
XM2 outp inn tail vss sg13_lv_nmos w=6u l=0.5u ng=2  ; gm1 about 230 uS at 13.5 uA, gm/Id kept near 17 for coarse INL

* TAIL
XM3 tail vbn vss vss sg13_lv_nmos w=1u l=1u m=25  ; 25 vbn units, about 27 uA at the tail drain

* LOADS
XM4 outn outn vdda vdda sg13_lv_pmos w=5u l=1u  ; gm about gm1/3.4 at 5 uA, output 0.53 V at slow
XM5 outp outp vdda vdda sg13_lv_pmos w=5u l=1u  ; gm about gm1/3.4 at 5 uA, output 0.53 V at slow

* BLEED REFERENCE
* The bleeds are degenerated to cut their noise, so they take their gate from a local degenerated
* diode with the same resistor segments rather than from vbp.
XM8 bleedgate vbn vss vss sg13_lv_nmos w=1u l=1u m=2  ; 2 uA, 2.5 uA at this drain
XM9 bleedgate bleedgate reference vdda sg13_lv_pmos w=8u l=1u  ; one bleed unit
XR1 vdda degeneration1 vss rppd w=0.5u l=38u  ; 20 kohm segment
XR2 degeneration1 degeneration2 vss rppd w=0.5u l=38u  ; 20 kohm segment
XR3 degeneration2 reference vss rppd w=0.5u l=38u  ; 20 kohm segment

* BLEEDS
XM6 outn bleedgate sourcen vdda sg13_lv_pmos w=8u l=1u m=3  ; 7.5 uA, three units
XR4 vdda sourcen vss rppd w=0.5u l=38u  ; 0.15 V, gm R near 2.5
XM7 outp bleedgate sourcep vdda sg13_lv_pmos w=8u l=1u m=3  ; 7.5 uA, three units
XR5 vdda sourcep vss rppd w=0.5u l=38u  ; 0.15 V, gm R near 2.5

.ends
