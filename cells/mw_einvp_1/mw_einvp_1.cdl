* mw_einvp_1: tri-state inverter, Z = !A while TE is high
.SUBCKT mw_einvp_1 A TE VGND VNB VPB VPWR Z
* TE inverter
XMTN te_b TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTP te_b TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
* pull-down: TE beside the rail, A beside Z
XMN1 sn TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 Z A sn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* pull-up
XMP1 sp te_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMP2 Z A sp VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
.ENDS mw_einvp_1
