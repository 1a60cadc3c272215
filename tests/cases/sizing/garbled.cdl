* mw_dicelatch_1 with a CCE PMOS that lost its body net
.SUBCKT mw_dicelatch_1 D GATE Q VGND VNB VPB VPWR
XMI2BN P2B GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMC23P N3 N2 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS mw_dicelatch_1
