.subckt input_stage vdda vss inp inn outp outn vbn

* PAIR
XM1 outn inp tail vss sg13_lv_nmos w=6u l=0.5u ng=2  ; gm1 about 230 uS at 13.5 uA, gm/Id kept near 17 for coarse INL
XM2 outp inn tail vss sg13_lv_nmos w=6u l=0.5u ng=2  ; gm1 about 230 uS at 13.5 uA, gm/Id kept near 17 for coarse INL

* TAIL
XM3 tail vbn vss vss sg13_lv_nmos w=1u l=1u m=25  ; 25 vbn units, about 27 uA at the tail drain

* LOADS
XM4 outn outn vdda vdda sg13_lv_pmos w=5u l=1u  ; 6.3 uA at tt, A1 gains 2.96 at slow and 2.76 at fast, output 0.51 V at slow
XM5 outp outp vdda vdda sg13_lv_pmos w=5u l=1u  ; 6.3 uA at tt, A1 gains 2.96 at slow and 2.76 at fast, output 0.51 V at slow

* BLEED REFERENCE
* The bleeds are degenerated to cut their noise, so they take their gate from a local degenerated
* diode with the same resistor segments rather than from vbp. XM10 and XM11 hold XM8's drain at
* the tail's level. With its drain on the diode XM8 followed vdda, and at ss and -20 C the bleeds
* took 13 % more current at 1.32 V than at 1.08 V, which raised A1's gain and time constant.
XM8 tailcopy vbn vss vss sg13_lv_nmos w=1u l=1u m=2  ; 2.1 uA at tt, so the bleeds take about half of the pair current
XM10 bleedgate inp tailcopy vss sg13_lv_nmos w=0.5u l=0.5u  ; pair density, so tailcopy sits at the tail's level
XM11 bleedgate inn tailcopy vss sg13_lv_nmos w=0.5u l=0.5u  ; the same on inn, so both inputs see one load
XM9 bleedgate bleedgate reference vdda sg13_lv_pmos w=8u l=1u  ; one bleed unit
XR1 vdda degeneration1 vss rppd w=0.5u l=38u  ; 20 kohm segment
XR2 degeneration1 degeneration2 vss rppd w=0.5u l=38u  ; 20 kohm segment
XR3 degeneration2 reference vss rppd w=0.5u l=38u  ; 20 kohm segment

* BLEEDS
XM6 outn bleedgate sourcen vdda sg13_lv_pmos w=8u l=1u m=3  ; 6.4 uA at tt, three units
XR4 vdda sourcen vss rppd w=0.5u l=38u  ; 0.12 V, gm R near 2.3
XM7 outp bleedgate sourcep vdda sg13_lv_pmos w=8u l=1u m=3  ; 6.4 uA at tt, three units
XR5 vdda sourcep vss rppd w=0.5u l=38u  ; 0.12 V, gm R near 2.3

.ends
