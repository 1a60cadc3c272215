* two subckts, continuation lines and an M card
.SUBCKT other A Y VGND VNB VPB VPWR
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS other
.SUBCKT fk_keep_1 D GATE Q VGND VNB VPB VPWR
* transmission gate into S
MT1 D G S VNB sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15
XT2 S GB D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* CCE (A = S, B = SB), NMOS through a footer
XC1P SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XC1N S SB F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF F GB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* a device on the footer net that does not reach a rail
XP F GB Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* gate on a storage node, channel on the same node
XS S S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
CS S VGND 1f
.ENDS fk_keep_1
