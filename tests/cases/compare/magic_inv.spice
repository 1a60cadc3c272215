* fk_inv_1 written in the form Magic extracts: two transistors and wire capacitors
.subckt fk_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14575 pd=1.63 as=0.14575 ps=1.63 w=0.55 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
Cw0 A VGND 2.167e-17
Cw1 A Y 1.0325e-16
Cw2 VPWR Y 4.586e-17
.ends fk_inv_1
