.subckt reset_switch vdda vss p n ref s sb e eb

* COMMON-MODE SWITCHES
XM1 p s ref vss sg13_lv_nmos w=1u l=0.3u  ; about 14 kohm as a TG at vcm (0.72 V) at slow, holds the common mode only
XM2 p sb ref vdda sg13_lv_pmos w=1u l=0.3u  ; about 14 kohm as a TG at vcm (0.72 V) at slow, holds the common mode only
XM3 n s ref vss sg13_lv_nmos w=1u l=0.3u  ; about 14 kohm as a TG at vcm (0.72 V) at slow, holds the common mode only
XM4 n sb ref vdda sg13_lv_pmos w=1u l=0.3u  ; about 14 kohm as a TG at vcm (0.72 V) at slow, holds the common mode only

* COMMON-MODE DUMMIES
XM5 p sb p vss sg13_lv_nmos w=0.5u l=0.3u  ; half of XM1
XM6 p s p vdda sg13_lv_pmos w=0.5u l=0.3u  ; half of XM2
XM7 n sb n vss sg13_lv_nmos w=0.5u l=0.3u  ; half of XM3
XM8 n s n vdda sg13_lv_pmos w=0.5u l=0.3u  ; half of XM4

* EQUALIZER
* No dummies here. The equalizer's charge splits equally between two matched nodes, while
* separate dummies on p and n would add a charge mismatch that nothing equalizes.
* L of 0.3 um is the best conductance per gate area at 1.08 V and -20 C. Shorter NMOS switches stop conducting at mid-rail.
XM9 p e n vss sg13_lv_nmos w=3u l=0.3u  ; about 5 kohm as a TG at vcm (0.72 V) at slow, small beside the first stage's output resistance
XM10 p eb n vdda sg13_lv_pmos w=3u l=0.3u  ; about 5 kohm as a TG at vcm (0.72 V) at slow, small beside the first stage's output resistance

.ends
