.subckt input_stage vdda vss inp inn outp outn vbn vbp

* PAIR
XM1 outn inp tail vss sg13_lv_nmos w=2u l=1u  ; gm1 about 100 uS at 10 uA
XM2 outp inn tail vss sg13_lv_nmos w=2u l=1u  ; gm1 about 100 uS at 10 uA

* TAIL
XM3 tail vbn vss vss sg13_lv_nmos w=1u l=1u m=20  ; 20 uA from 20 vbn units

* LOADS
XM4 outn outn vdda vdda sg13_lv_pmos w=1.5u l=1u  ; gm about gm1/3.2 at 3.7 uA, output 0.45 V at slow
XM5 outp outp vdda vdda sg13_lv_pmos w=1.5u l=1u  ; gm about gm1/3.2 at 3.7 uA, output 0.45 V at slow

* BLEEDS
XM6 outn vbp vdda vdda sg13_lv_pmos w=1u l=1u m=6  ; 6 uA from 6 vbp units, rest of the side current
XM7 outp vbp vdda vdda sg13_lv_pmos w=1u l=1u m=6  ; 6 uA from 6 vbp units, rest of the side current

.ends
