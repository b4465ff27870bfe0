.subckt bias vdda vss ibias pd vbn vbp vcm vcmb idac

* POWER DOWN
XM1 pdb pd vdda vdda sg13_lv_pmos w=0.5u l=0.3u  ; inverter
XM2 pdb pd vss vss sg13_lv_nmos w=0.5u l=0.3u  ; inverter
XM3 vbp pdb vdda vdda sg13_lv_pmos w=4u l=0.3u  ; switch, carries the pin current in power-down
XM4 vbn pd vss vss sg13_lv_nmos w=1u l=0.3u  ; switch
XM26 idac pd vss vss sg13_lv_nmos w=0.15u l=40u  ; keeper, near the replica's 0.5 uA at every corner, holds idac within 15 mV of its level

* REFERENCE
XM5 ibias ibias vdda vdda sg13_lv_pmos w=1u l=1u m=5  ; 5 uA at 5 vbp units
XR1 ibias vbp vss rppd w=0.5u l=10u  ; lets pd pull vbp up without shorting the pin
XC5 vdda vbp cap_cmim w=26u l=26u  ; 1 pF, holds vbp against the latch tail's strobe kick
XM6 vbn vbp vdda vdda sg13_lv_pmos w=1u l=1u  ; 1 uA
XM7 vbn stagelevel unit vss sg13_lv_nmos w=1u l=0.5u  ; holds the unit drain near a tail drain, gate from a level that vbn does not set
XM8 unit vbn vss vss sg13_lv_nmos w=1u l=1u  ; vbn reference unit
XC6 vbn vss cap_cmim w=26u l=26u  ; 1 pF, holds vbn against tail-drain kicks of the stages

* GAIN STAGE REPLICA
XM9 drive vbp vdda vdda sg13_lv_pmos w=1u l=1u  ; 1 uA
XR2 drive stagelevel vss rppd w=0.5u l=48.6u  ; 25.3 kohm, 25 mV across the gm replica
XM10 stagelevel stagelevel headroom vss sg13_lv_nmos w=0.5u l=0.3u  ; gain stage input density at 0.75 uA
XR3 headroom vss vss rppd w=0.5u l=350u  ; 182 kohm, 0.25 V of tail headroom from both replicas

* BUFFER REPLICA
XM11 bufferlevel vbp vdda vdda sg13_lv_pmos w=1u l=1u  ; 1 uA
XM12 bufferlevel bufferlevel follower vss sg13_lv_nmos w=2u l=0.5u  ; 0.37 uA per um against the buffer follower density of 1, so vcmb sits lower for the latch tail
XR4 follower headroom vss rppd w=0.5u l=50u  ; 26 kohm, raises the follower to the 0.27 V buffer output level

* LEVEL SHIFTS
* Each takes about 0.29 uA of its replica branch, so the diode and its follower run at one density.
XM13 stagegate stagegate stagelevel vdda sg13_lv_pmos w=2u l=1u  ; follower density at 0.25 uA
XM14 stagegate vbn vss vss sg13_lv_nmos w=0.5u l=3u  ; 0.25 uA
XM15 buffergate buffergate bufferlevel vdda sg13_lv_pmos w=2u l=1u  ; follower density at 0.25 uA
XM16 buffergate vbn vss vss sg13_lv_nmos w=0.5u l=3u  ; 0.25 uA

* RESET LEVEL FOLLOWERS
XM17 vcm vbp vdda vdda sg13_lv_pmos w=1u l=1u m=2  ; 2 uA
XM18 vcm stagegate vss vdda sg13_lv_pmos w=2u l=1u m=7  ; 1/gm under 30 kohm, 30 ns with the cap
XC1 vcm vss cap_cmim w=26u l=26u  ; 1 pF
XM19 vcmb vbp vdda vdda sg13_lv_pmos w=1u l=1u m=2  ; 2 uA
XM20 vcmb buffergate vss vdda sg13_lv_pmos w=2u l=1u m=7  ; 1/gm under 30 kohm, 30 ns with the cap
XC2 vcmb vss cap_cmim w=26u l=26u  ; 1 pF
XC3 stagegate vss cap_cmim w=11.5u l=11.5u  ; 200 fF, keeps a kick on vcm off the follower gate
XC4 buffergate vss cap_cmim w=11.5u l=11.5u  ; 200 fF, keeps a kick on vcmb off the follower gate

* GM REPLICA
XM21 idac drive replica vss sg13_lv_nmos w=0.45u l=0.5u  ; A1 pair density and L at 1 uA
XM22 mirror stagelevel replica vss sg13_lv_nmos w=0.45u l=0.5u  ; A1 pair density and L at 1 uA
XM23 replica vbn vss vss sg13_lv_nmos w=1u l=1u m=2  ; 2 uA
XM24 mirror mirror vdda vdda sg13_lv_pmos w=8u l=4u  ; returns the low side to idac
XM25 idac mirror vdda vdda sg13_lv_pmos w=8u l=4u  ; returns the low side to idac

.ends
