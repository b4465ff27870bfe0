.subckt buffer vdda vss inp inn outp outn vbn

* FOLLOWERS
XM1 vdda inp outp vss sg13_lv_nmos w=4u l=0.5u  ; 1 uA per um at L 0.5 um, the density of the vcmb replica
XM2 vdda inn outn vss sg13_lv_nmos w=4u l=0.5u  ; 1 uA per um at L 0.5 um, the density of the vcmb replica

* CURRENT SOURCES
XM3 outp vbn vss vss sg13_lv_nmos w=1u l=1u m=4  ; 4 uA from 4 vbn units
XM4 outn vbn vss vss sg13_lv_nmos w=1u l=1u m=4  ; 4 uA from 4 vbn units
.ends
