.subckt core vdda vss inp inn vbn vcm vcmb s sb e eb rb a1p a1n outp outn

* FIRST STAGE
XA1 vdda vss inp inn a1p a1n vbn input_stage
* Each coupling capacitor is split into equal units, and the unit side keeps the total,
* perimeter included, within 0.2 % of the single plate it replaces. The drawn core places a
* pair's p units on one side of its stage and the n units on the other, with end dummies, so
* the halves are not in common centroid.
XC1P1 x2p a1p cap_cmim w=5.63u l=5.63u  ; 200 fF for kT/C in four units
XC1P2 x2p a1p cap_cmim w=5.63u l=5.63u  ; 200 fF for kT/C in four units
XC1P3 x2p a1p cap_cmim w=5.63u l=5.63u  ; 200 fF for kT/C in four units
XC1P4 x2p a1p cap_cmim w=5.63u l=5.63u  ; 200 fF for kT/C in four units
XC1N1 x2n a1n cap_cmim w=5.63u l=5.63u  ; 200 fF for kT/C in four units
XC1N2 x2n a1n cap_cmim w=5.63u l=5.63u  ; 200 fF for kT/C in four units
XC1N3 x2n a1n cap_cmim w=5.63u l=5.63u  ; 200 fF for kT/C in four units
XC1N4 x2n a1n cap_cmim w=5.63u l=5.63u  ; 200 fF for kT/C in four units
* A1's calibrate bandwidth sets the noise that C1 stores. This capacitor narrows it to a time
* constant near 6.5 ns at slow and 7.6 ns at ss, 1.32 V, 85 C on the extracted core, inside the
* 8 ns that calibrate settling allows.
XCA a1p a1n cap_cmim w=5.5u l=5.5u  ; 46 fF across the outputs
XS2 vdda vss x2p x2n vcm s sb e eb reset_switch

* SECOND STAGE
* The pole capacitor sits on A2's outputs, where the coupling pairs float during amplify, and C2 is
* halved to keep calibrate settling. Its kT/C is divided by the gain of A1 and A2. CF also slows
* A2 in calibrate, where a 40 mV step of the pixel reset level reaches A2 through C1 while A1
* settles, so it is half of the first cut's 46 fF now that CA narrows the amplify band as well.
XA2 vdda vss x2p x2n a2p a2n vbn gain_stage
* XM2 to XM4 short each gain stage's outputs while rb is low, for the first 1.5 to 2.5 ns of
* calibrate. The stage inputs are already held at vcm then, so after an overload the loads
* only settle the stage's own offset instead of a swing of several hundred mV. A PMOS alone
* conducts at these outputs, which sit 0.7 V or more above vss.
XM2 a2p rb a2n vdda sg13_lv_pmos w=4u l=0.3u  ; output reset, takes an overload swing of 0.19 V to 0.1 mV within the pulse at ss, 1.32 V, 85 C
XCF a2p a2n cap_cmim w=3.9u l=3.9u  ; 23 fF across the outputs, sets the amplify pole with CA
XC2P1 x3p a2p cap_cmim w=3.96u l=3.96u  ; 50 fF in two units
XC2P2 x3p a2p cap_cmim w=3.96u l=3.96u  ; 50 fF in two units
XC2N1 x3n a2n cap_cmim w=3.96u l=3.96u  ; 50 fF in two units
XC2N2 x3n a2n cap_cmim w=3.96u l=3.96u  ; 50 fF in two units
XS3 vdda vss x3p x3n vcm s sb e eb reset_switch

* THIRD STAGE
XA3 vdda vss x3p x3n a3p a3n vbn gain_stage
XM3 a3p rb a3n vdda sg13_lv_pmos w=4u l=0.3u  ; output reset, as XM2
XC3P1 x4p a3p cap_cmim w=5.66u l=5.66u  ; 100 fF in two units
XC3P2 x4p a3p cap_cmim w=5.66u l=5.66u  ; 100 fF in two units
XC3N1 x4n a3n cap_cmim w=5.66u l=5.66u  ; 100 fF in two units
XC3N2 x4n a3n cap_cmim w=5.66u l=5.66u  ; 100 fF in two units
XS4 vdda vss x4p x4n vcm s sb e eb reset_switch

* FOURTH STAGE
XA4 vdda vss x4p x4n a4p a4n vbn gain_stage
XM4 a4p rb a4n vdda sg13_lv_pmos w=4u l=0.3u  ; output reset, as XM2
XC4P1 outp a4p cap_cmim w=5.66u l=5.66u  ; 100 fF in two units
XC4P2 outp a4p cap_cmim w=5.66u l=5.66u  ; 100 fF in two units
XC4N1 outn a4n cap_cmim w=5.66u l=5.66u  ; 100 fF in two units
XC4N2 outn a4n cap_cmim w=5.66u l=5.66u  ; 100 fF in two units
XS5 vdda vss outp outn vcmb s sb e eb reset_switch

.ends
