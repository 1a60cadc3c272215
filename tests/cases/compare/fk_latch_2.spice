* fk_latch_2: ideal switches at VDD/2 of 1.8 V, keeper cut while GATE is high, Q driven through 20k, 1 fF on Q, 2 Gohm across the supply
.subckt fk_latch_2 D GATE Q VGND VNB VPB VPWR
.model sw2fast sw vt=0.9 vh=0 ron=10 roff=1e14
.model sw2out sw vt=0.9 vh=0 ron=20k roff=1e14
S1 D M GATE VGND sw2fast
S2 VPWR MB VPWR M sw2fast
S3 MB VGND M VGND sw2fast
S4 VPWR KP VPWR MB sw2fast
S5 KP M VPWR GATE sw2fast
S6 M KN MB VGND sw2fast
S7 KN VGND VPWR GATE sw2fast
S8 VPWR Q VPWR MB sw2out
S9 Q VGND MB VGND sw2out
Cint Q VGND 1f
Rleak VPWR VGND 2e9
.ends fk_latch_2
