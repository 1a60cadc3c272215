* fk_inv_2 with Y tied low: its output never rises
.subckt fk_inv_2 A VGND VNB VPB VPWR Y
Rtie Y VGND 1k
Rleak VPWR VGND 2e9
.ends fk_inv_2
