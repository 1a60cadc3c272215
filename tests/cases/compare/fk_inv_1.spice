* fk_inv_1: ideal switches at VDD/2 of 1.8 V, 10k on, 2 fF on Y, 1 Gohm across the supply
.subckt fk_inv_1 A VGND VNB VPB VPWR Y
.model swone sw vt=0.9 vh=0 ron=10k roff=1e14
S1 VPWR Y VPWR A swone
S2 Y VGND A VGND swone
Cint Y VGND 2f
Rleak VPWR VGND 1e9
.ends fk_inv_1
