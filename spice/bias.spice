.subckt bias vdda vss ibias pd vbn vbp vcm vcmb idac

* POWER DOWN
XM1 pdb pd vdda vdda sg13_lv_pmos w=0.5u l=0.3u  ; inverter
XM2 pdb pd vss vss sg13_lv_nmos w=0.5u l=0.3u  ; inverter
XM3 vbp pdb vdda vdda sg13_lv_pmos w=4u l=0.3u  ; switch, carries the pin current in power-down
XM4 vbn pd vss vss sg13_lv_nmos w=1u l=0.3u  ; switch

* REFERENCE
XM5 ibias ibias vdda vdda sg13_lv_pmos w=1u l=1u m=5  ; 5 uA at 5 vbp units
XR1 ibias vbp vss rppd w=0.5u l=10u  ; lets pd pull vbp up without shorting the pin
XM6 vbn vbp vdda vdda sg13_lv_pmos w=1u l=1u  ; 1 uA
XM7 vbn vcm unit vss sg13_lv_nmos w=1u l=0.5u  ; holds the unit drain near a tail drain
XM8 unit vbn vss vss sg13_lv_nmos w=1u l=1u  ; vbn reference unit

* GAIN STAGE REPLICA
XM9 drive vbp vdda vdda sg13_lv_pmos w=1u l=1u m=2  ; 2 uA
XR2 drive vcm vss rppd w=0.5u l=37.7u  ; 19 kohm, 38 mV across the gm replica
XM10 vcm vcm headroom vss sg13_lv_nmos w=1.33u l=0.3u  ; gain stage input density, 6 uA in w=4u l=0.3u
XR3 headroom vss vss rppd w=0.5u l=246u  ; 125 kohm, 0.25 V of tail headroom
XC1 vcm vss cap_cmim w=26u l=26u  ; 1 pF

* BUFFER REPLICA
XM11 vcmb vbp vdda vdda sg13_lv_pmos w=1u l=1u m=2  ; 2 uA
XM12 vcmb vcmb follower vss sg13_lv_nmos w=2u l=0.5u  ; buffer follower at 1 uA per um
XR4 follower vss vss rppd w=0.5u l=413u  ; 210 kohm, 0.42 V buffer output level
XC2 vcmb vss cap_cmim w=26u l=26u  ; 1 pF

* GM REPLICA
XM13 idac drive replica vss sg13_lv_nmos w=1u l=10u  ; A1 pair density per square, 0.5 uA
XM14 mirror vcm replica vss sg13_lv_nmos w=1u l=10u  ; A1 pair density per square, 0.5 uA
XM15 replica vbn vss vss sg13_lv_nmos w=1u l=1u  ; 1 uA
XM16 mirror mirror vdda vdda sg13_lv_pmos w=8u l=4u  ; returns the low side to idac
XM17 idac mirror vdda vdda sg13_lv_pmos w=8u l=4u  ; returns the low side to idac

.ends
