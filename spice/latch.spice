.subckt latch vdda vss inp inn strobe strobeb q qb vbp

* TAIL
xtail tail_src vbp vdda vdda sg13_lv_pmos w=16u l=1u        ; 16 uA during the strobe only, 1.6 uA average
xtailsw tail strobeb tail_src vdda sg13_lv_pmos w=4u l=0.13u  ; switch, a few tens of mV at 16 uA

* INPUT PAIR
xinp dm inp tail vdda sg13_lv_pmos w=8u l=0.5u   ; 4 mV offset sigma, Vsg fits a 1.08 V rail
xinn dp inn tail vdda sg13_lv_pmos w=8u l=0.5u

* REGENERATION
xregm dm dp vss vss sg13_lv_nmos w=1u l=0.3u     ; small, so the input currents integrate first
xregp dp dm vss vss sg13_lv_nmos w=1u l=0.3u

* RESET
xrstm dm strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u   ; switch
xrstp dp strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u   ; switch

* OUTPUT
* The winning node only reaches the tail voltage, so a weak keeper pulls it to
* vdda once its inverter has switched. This avoids crowbar current in the
* inverter at fast.
xqp q dm vdda vdda sg13_lv_pmos w=2u l=0.3u      ; high threshold, above the regeneration start
xqn q dm vss vss sg13_lv_nmos w=0.5u l=0.3u
xqbp qb dp vdda vdda sg13_lv_pmos w=2u l=0.3u
xqbn qb dp vss vss sg13_lv_nmos w=0.5u l=0.3u
xkeepm dm q vdda vdda sg13_lv_pmos w=0.3u l=0.3u   ; weaker than the reset switch
xkeepp dp qb vdda vdda sg13_lv_pmos w=0.3u l=0.3u

.ends latch
