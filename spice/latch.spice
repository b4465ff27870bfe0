.subckt latch vdda vss inp inn strobe strobeb q qb vbp

* Every switch here is driven by strobeb, so strobe is left unconnected. The
* port stays for the shared interface.

* TAIL
xtail tail_src vbp vdda vdda sg13_lv_pmos w=16u l=1u        ; 16 uA during the strobe only, 1.6 uA average
xtailsw tail strobeb tail_src vdda sg13_lv_pmos w=4u l=0.13u  ; switch, a few tens of mV at 16 uA

* INPUT PAIR
xinp dm inp tail vdda sg13_lv_pmos w=4u l=0.5u   ; 3 mV offset sigma, small drain cap for kickback
xinn dp inn tail vdda sg13_lv_pmos w=4u l=0.5u   ; matches xinp

* REGENERATION
xregm dm dp vss vss sg13_lv_nmos w=1u l=0.3u     ; small, so the input currents integrate first
xregp dp dm vss vss sg13_lv_nmos w=1u l=0.3u     ; matches xregm

* RESET
xrstm dm strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u   ; switch, clears the node long before the next strobe
xrstp dp strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u   ; matches xrstm

* OUTPUT
* The winning node only reaches the tail voltage, so a weak keeper pulls it to
* vdda once its inverter has switched. This avoids crowbar current in the
* inverter at fast.
xqp q dm vdda vdda sg13_lv_pmos w=1u l=0.3u      ; threshold above the common level where regeneration starts
xqn q dm vss vss sg13_lv_nmos w=0.5u l=0.3u      ; weak pull-down keeps the threshold high
xqbp qb dp vdda vdda sg13_lv_pmos w=1u l=0.3u    ; matches xqp
xqbn qb dp vss vss sg13_lv_nmos w=0.5u l=0.3u    ; matches xqn
xkeepm dm q vdda vdda sg13_lv_pmos w=0.3u l=0.3u   ; weaker than the reset switch
xkeepp dp qb vdda vdda sg13_lv_pmos w=0.3u l=0.3u   ; matches xkeepm

.ends latch
