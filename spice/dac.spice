.subckt dac vdda vss idac thp thn sel0 sel0b sel1 sel1b sel2 sel2b sel3 sel3b sel4 sel4b sel5 sel5b selcal selcalb rng rngb

* REFERENCE DIODE
* Every unit is 0.3/3 um, small for a DAC, so that idac settles with a time constant of 20 to 30 ns
* in fine range and 60 to 80 ns in coarse range on the replica's 3 uA. Larger units at the same W/L
* match better and settle slower.
XM1 idac idac vdda vdda sg13_lv_pmos w=0.3u l=3u m=96  ; 96 units, coarse range
XM2 fine idac vdda vdda sg13_lv_pmos w=0.3u l=3u m=318  ; 318 more units in fine range, 30 of them for the lower diode drop
XM3 idac rng fine vdda sg13_lv_pmos w=0.5u l=0.5u  ; switch
XM4 idac rngb fine vss sg13_lv_nmos w=0.5u l=0.5u  ; switch

* FIXED GROUP
XM5 fixed idac vdda vdda sg13_lv_pmos w=0.3u l=3u m=62  ; 31 half-LSB cells
XM6 thp vss fixed vdda sg13_lv_pmos w=0.5u l=0.5u  ; switch, always on

* BINARY GROUPS
XM7 cell0 idac vdda vdda sg13_lv_pmos w=0.3u l=3u m=2  ; one half-LSB cell
XM8 thp sel0b cell0 vdda sg13_lv_pmos w=0.5u l=0.5u  ; switch
XM9 thn sel0 cell0 vdda sg13_lv_pmos w=0.5u l=0.5u  ; switch
XM10 cell1 idac vdda vdda sg13_lv_pmos w=0.3u l=3u m=4  ; 2 half-LSB cells
XM11 thp sel1b cell1 vdda sg13_lv_pmos w=0.5u l=0.5u  ; switch
XM12 thn sel1 cell1 vdda sg13_lv_pmos w=0.5u l=0.5u  ; switch
XM13 cell2 idac vdda vdda sg13_lv_pmos w=0.3u l=3u m=8  ; 4 half-LSB cells
XM14 thp sel2b cell2 vdda sg13_lv_pmos w=0.5u l=0.5u  ; switch
XM15 thn sel2 cell2 vdda sg13_lv_pmos w=0.5u l=0.5u  ; switch
XM16 cell3 idac vdda vdda sg13_lv_pmos w=0.3u l=3u m=16  ; 8 half-LSB cells
XM17 thp sel3b cell3 vdda sg13_lv_pmos w=0.5u l=0.5u  ; switch
XM18 thn sel3 cell3 vdda sg13_lv_pmos w=0.5u l=0.5u  ; switch
XM19 cell4 idac vdda vdda sg13_lv_pmos w=0.3u l=3u m=32  ; 16 half-LSB cells
XM20 thp sel4b cell4 vdda sg13_lv_pmos w=0.5u l=0.5u  ; switch
XM21 thn sel4 cell4 vdda sg13_lv_pmos w=0.5u l=0.5u  ; switch
XM22 cell5 idac vdda vdda sg13_lv_pmos w=0.3u l=3u m=64  ; 32 half-LSB cells
XM23 thp sel5b cell5 vdda sg13_lv_pmos w=0.5u l=0.5u  ; switch
XM24 thn sel5 cell5 vdda sg13_lv_pmos w=0.5u l=0.5u  ; switch

* QUARTER CELL
XM25 quarter idac vdda vdda sg13_lv_pmos w=0.3u l=3u  ; one unit
XM26 thp selcalb quarter vdda sg13_lv_pmos w=0.5u l=0.5u  ; switch
XM27 thn selcal quarter vdda sg13_lv_pmos w=0.5u l=0.5u  ; switch

.ends
