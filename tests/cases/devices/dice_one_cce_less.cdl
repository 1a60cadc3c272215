* mw_dicelatch_1 with the CCE (A = N4, B = N1) taken out, for tests
.SUBCKT mw_dicelatch_1 D GATE Q VGND VNB VPB VPWR
* input inverter, DB = !D
XMD1N DB D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMD2N DB D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMDP DB D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
* phase pair of N2: P2B = !GATE, P2 = GATE
XMI2BN P2B GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMI2BP P2B GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMI2N P2 P2B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMI2P P2 P2B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.35
* phase pair of N4: P4B = !GATE, P4 = GATE
XMI4BN P4B GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMI4BP P4B GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMI4N P4 P4B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMI4P P4 P4B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.35
* transmission gates from DB into N2 and N4
XMT2N DB P2 N2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT2P DB P2B N2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMT4N DB P4 N4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT4P DB P4B N4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
* CCE (A = N2, B = N3): PMOS gate N2 pulls N3 up, NMOS gate N3 pulls N2 down through footer F2
XMC23P N3 N2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMC23N N2 N3 F2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* CCE (A = N1, B = N2): PMOS gate N1 pulls N2 up through header H2, NMOS gate N2 pulls N1 down
XMC12P N2 N1 H2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMC12N N1 N2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* CCE (A = N3, B = N4): PMOS gate N3 pulls N4 up through header H4, NMOS gate N4 pulls N3 down
XMC34P N4 N3 H4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMC34N N3 N4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* footers and headers, on while GATE is low
XMF2 F2 P2B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF4 F4 P4B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMH2 H2 P2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMH4 H4 P4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter from N4
XMO1N Q N4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMO2N Q N4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMOP Q N4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
.ENDS mw_dicelatch_1
