* fk_latch_1: ideal switches at VDD/2 of 1.8 V, keeper cut while GATE is high, Q driven through 10k, 2 fF on Q, 1 Gohm across the supply
.subckt fk_latch_1 D GATE Q VGND VNB VPB VPWR
.model sw1fast sw vt=0.9 vh=0 ron=10 roff=1e14
.model sw1out sw vt=0.9 vh=0 ron=10k roff=1e14
S1 D M GATE VGND sw1fast
S2 VPWR MB VPWR M sw1fast
S3 MB VGND M VGND sw1fast
S4 VPWR KP VPWR MB sw1fast
S5 KP M VPWR GATE sw1fast
S6 M KN MB VGND sw1fast
S7 KN VGND VPWR GATE sw1fast
S8 VPWR Q VPWR MB sw1out
S9 Q VGND MB VGND sw1out
Cint Q VGND 2f
Rleak VPWR VGND 1e9
.ends fk_latch_1
