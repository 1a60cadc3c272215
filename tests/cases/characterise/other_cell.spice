* a netlist of another cell
.subckt mw_other_1 A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends mw_other_1
