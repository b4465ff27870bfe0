.subckt bias vdda vss ibias pd vbn vbp vcm vcmb idac

* POWER DOWN
* The reference diode carries the pin current in power-down as well, so vbp and sourcegate keep
* their levels and each branch below is cut by a switch in its drain. Nothing waits for vbp at wake.
XM1 pdb pd vdda vdda sg13_lv_pmos w=0.5u l=0.3u  ; inverter
XM2 pdb pd vss vss sg13_lv_nmos w=0.5u l=0.3u  ; inverter
XM4 vbn pd vss vss sg13_lv_nmos w=1u l=0.3u  ; switch
XM26 idac pd vss vss sg13_lv_nmos w=0.15u l=40u  ; keeper, a sixth of the replica's 3 uA, holds idac about 55 mV above its level

* REFERENCE
XM5 ibias ibias vdda vdda sg13_lv_pmos w=1u l=1u m=5  ; 5 uA at 5 vbp units
XR1 ibias vbp vss rppd w=0.5u l=10u  ; filter with XC5
XC5 vdda vbp cap_cmim w=26u l=26u  ; 1 pF, holds vbp against the latch tail's strobe kick
XR5 ibias sourcegate vss rppd w=0.5u l=96u  ; 50 kohm, keeps the latch tail's kick off the sources below
XC7 vdda sourcegate cap_cmim w=18.4u l=18.4u  ; 0.5 pF, 25 ns with XR5
XM6 vbnsource sourcegate vdda vdda sg13_lv_pmos w=1u l=1u m=4  ; 4 uA, charges vbn in about 100 ns after power-down
XM27 vbn pdb vbnsource vss sg13_lv_nmos w=2u l=0.3u  ; switch, NMOS because vbn sits near a PMOS threshold
XM7 vbn stagelevel unit vss sg13_lv_nmos w=1u l=0.5u m=4  ; holds the unit drain near a tail drain, gate from a level that vbn does not set
XM8 unit vbn vss vss sg13_lv_nmos w=1u l=1u m=4  ; four vbn reference units
XC6 vbn vss cap_cmim w=18.4u l=18.4u  ; 0.5 pF, holds vbn against tail-drain kicks of the stages

* GAIN STAGE REPLICA
* The replicas run at 3 uA with a third of the resistance, so their stacked nodes settle with a
* time constant near 45 ns after power-down.
XM9 drivesource sourcegate vdda vdda sg13_lv_pmos w=1u l=1u m=3  ; 3 uA
XM28 drive pd drivesource vdda sg13_lv_pmos w=4u l=0.13u  ; switch
XR2 drive stagelevel vss rppd w=0.5u l=48.6u m=3  ; 8.4 kohm, 25 mV across the gm replica
XM10 stagelevel stagelevel headroom vss sg13_lv_nmos w=0.5u l=0.3u m=3  ; gain stage input density at 2.25 uA
XR3 headroom vss vss rppd w=0.5u l=350u m=3  ; 61 kohm, 0.25 V of tail headroom from both replicas

* BUFFER REPLICA
XM11 buffersource sourcegate vdda vdda sg13_lv_pmos w=1u l=1u m=3  ; 3 uA
XM29 bufferlevel pd buffersource vdda sg13_lv_pmos w=4u l=0.13u  ; switch
XM12 bufferlevel bufferlevel follower vss sg13_lv_nmos w=2u l=0.5u m=3  ; 0.37 uA per um against the buffer follower density of 1, so vcmb sits lower for the latch tail
XR4 follower headroom vss rppd w=0.5u l=50u m=3  ; 8.7 kohm, raises the follower to the 0.27 V buffer output level

* LEVEL SHIFTS
* Each takes 0.75 uA of its replica branch, so the diode and its follower run at one density.
XM13 stagegate stagegate stagelevel vdda sg13_lv_pmos w=2u l=1u m=3  ; follower density at 0.75 uA
XM14 stagegate vbn vss vss sg13_lv_nmos w=0.5u l=3u m=3  ; 0.75 uA
XM15 buffergate buffergate bufferlevel vdda sg13_lv_pmos w=2u l=1u m=3  ; follower density at 0.75 uA
XM16 buffergate vbn vss vss sg13_lv_nmos w=0.5u l=3u m=3  ; 0.75 uA

* RESET LEVEL FOLLOWERS
XM17 vcmsource sourcegate vdda vdda sg13_lv_pmos w=1u l=1u m=6  ; 6 uA, slews vcm up in about 200 ns after power-down
XM30 vcm pd vcmsource vdda sg13_lv_pmos w=4u l=0.13u  ; switch
XM18 vcm stagegate vss vdda sg13_lv_pmos w=2u l=1u m=21  ; 1/gm under 9 kohm, 10 ns with the cap
XC1 vcm vss cap_cmim w=26u l=26u  ; 1 pF
XM19 vcmbsource sourcegate vdda vdda sg13_lv_pmos w=1u l=1u m=6  ; 6 uA, slews vcmb up in about 200 ns after power-down
XM31 vcmb pd vcmbsource vdda sg13_lv_pmos w=4u l=0.13u  ; switch
XM20 vcmb buffergate vss vdda sg13_lv_pmos w=2u l=1u m=21  ; 1/gm under 9 kohm, 10 ns with the cap
XC2 vcmb vss cap_cmim w=26u l=26u  ; 1 pF
XC3 stagegate vss cap_cmim w=8.1u l=8.1u  ; 100 fF, keeps a kick on vcm off the follower gate, small to keep the replica fast
XC4 buffergate vss cap_cmim w=8.1u l=8.1u  ; 100 fF, keeps a kick on vcmb off the follower gate, small to keep the replica fast

* GM REPLICA
XM21 idac drive replica vss sg13_lv_nmos w=0.45u l=0.5u m=6  ; A1 pair density and L at 6 uA
XM22 mirror stagelevel replica vss sg13_lv_nmos w=0.45u l=0.5u m=6  ; A1 pair density and L at 6 uA
XM23 replica vbn vss vss sg13_lv_nmos w=1u l=1u m=12  ; 12 uA, about 3 uA into idac for its transconductance
XM24 mirror mirror vdda vdda sg13_lv_pmos w=8u l=4u m=6  ; returns the low side to idac
XM25 idac mirror vdda vdda sg13_lv_pmos w=8u l=4u m=6  ; returns the low side to idac

.ends
