* a netlist whose transistor names a model the kit does not have
.subckt mw_einvp_1 A TE VGND VNB VPB VPWR Z
X0 Z A VGND VNB sky130_fd_pr__nfet_nokit w=0.42 l=0.15
X1 Z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
.ends mw_einvp_1
