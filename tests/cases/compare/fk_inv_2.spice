* fk_inv_2: ideal switches at VDD/2 of 1.8 V, 20k on, 1 fF on Y, 2 Gohm across the supply
.subckt fk_inv_2 Y A VPWR VPB VNB VGND
.model swtwo sw vt=0.9 vh=0 ron=20k roff=1e14
S1 VPWR Y VPWR A swtwo
S2 Y VGND A VGND swtwo
Cint Y VGND 1f
Rleak VPWR VGND 2e9
.ends fk_inv_2
