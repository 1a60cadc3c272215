* mw_mux2_1: X = S ? A1 : A0, transmission gates into a two-inverter buffer
.SUBCKT mw_mux2_1 A0 A1 S VGND VNB VPB VPWR X
* S inverter
XMSN s_b S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSP s_b S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
* transmission gates into M
XMN0 A0 s_b m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 A0 S m VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMN1 m S A1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 m s_b A1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
* output buffer
XMBN1 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBP1 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMBN2 X mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBP2 X mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
.ENDS mw_mux2_1
