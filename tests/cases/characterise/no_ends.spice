* a netlist cut short
.subckt mw_mux2_1 A0 A1 S VGND VNB VPB VPWR X
X0 X S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
