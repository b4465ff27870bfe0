.subckt core vdda vss inp inn vbn vbp vcm vcmb s sb e eb a1p a1n outp outn

* FIRST STAGE
XA1 vdda vss inp inn a1p a1n vbn vbp input_stage
XC1P x2p a1p cap_cmim w=11.5u l=11.5u  ; 200 fF for kT/C
XC1N x2n a1n cap_cmim w=11.5u l=11.5u  ; 200 fF for kT/C
* A1's calibrate bandwidth sets the noise that C1 stores. This capacitor narrows it to a time
* constant near 7.3 ns at slow, inside the 8 ns that calibrate settling allows after extraction.
XCA a1p a1n cap_cmim w=5.5u l=5.5u  ; 46 fF across the outputs
XS2 vdda vss x2p x2n vcm s sb e eb reset_switch

* SECOND STAGE
* The pole capacitor sits on A2's outputs, where the coupling pairs float during amplify, and C2 is
* halved to keep calibrate settling. Its kT/C is divided by the gain of A1 and A2. CF also slows
* A2 in calibrate, where a 40 mV step of the pixel reset level reaches A2 through C1 while A1
* settles, so it is half of the first cut's 46 fF now that CA narrows the amplify band as well.
XA2 vdda vss x2p x2n a2p a2n vbn gain_stage
XCF a2p a2n cap_cmim w=3.9u l=3.9u  ; 23 fF across the outputs, sets the amplify pole with CA
XC2P x3p a2p cap_cmim w=5.7u l=5.7u  ; 50 fF
XC2N x3n a2n cap_cmim w=5.7u l=5.7u  ; 50 fF
XS3 vdda vss x3p x3n vcm s sb e eb reset_switch

* THIRD STAGE
XA3 vdda vss x3p x3n a3p a3n vbn gain_stage
XC3P x4p a3p cap_cmim w=8.1u l=8.1u  ; 100 fF
XC3N x4n a3n cap_cmim w=8.1u l=8.1u  ; 100 fF
XS4 vdda vss x4p x4n vcm s sb e eb reset_switch

* FOURTH STAGE
XA4 vdda vss x4p x4n a4p a4n vbn gain_stage
XC4P outp a4p cap_cmim w=8.1u l=8.1u  ; 100 fF
XC4N outn a4n cap_cmim w=8.1u l=8.1u  ; 100 fF
XS5 vdda vss outp outn vcmb s sb e eb reset_switch

* WIRE LOADS
XW1 a1p vss cparasitic c=5f
XW2 a1n vss cparasitic c=5f
XW3 x2p vss cparasitic c=3f
XW4 x2n vss cparasitic c=3f
XW5 a2p vss cparasitic c=5f
XW6 a2n vss cparasitic c=5f
XW7 x3p vss cparasitic c=3f
XW8 x3n vss cparasitic c=3f
XW9 a3p vss cparasitic c=5f
XW10 a3n vss cparasitic c=5f
XW11 x4p vss cparasitic c=3f
XW12 x4n vss cparasitic c=3f
XW13 a4p vss cparasitic c=5f
XW14 a4n vss cparasitic c=5f
XW15 outp vss cparasitic c=3f
XW16 outn vss cparasitic c=3f
.ends
