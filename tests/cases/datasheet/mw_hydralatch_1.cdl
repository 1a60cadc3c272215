* mw_hydralatch_1: Hydra-DICE latch, transparent while GATE is high; the D-class nodes hold DB = !D, Q = !N4
* array N1 to N16 row by row; D-class nodes N2 N4 N5 N7 N10 N12 N13 N15; footer Fc per column, header Hr per row
.SUBCKT mw_hydralatch_1 D GATE Q VGND VNB VPB VPWR
* input inverter, DB = !D
XMD1N DB D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMD2N DB D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMD1P DB D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMD2P DB D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
* phase pair 1 of N2, N7, N13: PH1B = !GATE, PH1 = GATE
XMPH1BN PH1B GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPH1BP PH1B GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMPH1N PH1 PH1B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPH1P PH1 PH1B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.35
* phase pair 2 of N4, N5, N15: PH2B = !GATE, PH2 = GATE
XMPH2BN PH2B GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPH2BP PH2B GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMPH2N PH2 PH2B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPH2P PH2 PH2B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.35
* phase pair 3 of N10, N12: PH3B = !GATE, PH3 = GATE
XMPH3BN PH3B GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPH3BP PH3B GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMPH3N PH3 PH3B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPH3P PH3 PH3B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.35
* transmission gates from DB into the D-class nodes
XMT2N DB PH1 N2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT2P DB PH1B N2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMT4N DB PH2 N4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT4P DB PH2B N4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMT5N DB PH2 N5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT5P DB PH2B N5 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMT7N DB PH1 N7 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT7P DB PH1B N7 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMT10N DB PH3 N10 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT10P DB PH3B N10 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMT12N DB PH3 N12 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT12P DB PH3B N12 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMT13N DB PH1 N13 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT13P DB PH1B N13 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMT15N DB PH2 N15 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT15P DB PH2B N15 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
* row CCEs, A = the D-class node: PMOS gate A pulls B up, NMOS gate B pulls A down through the footer of A's column
XMR2_1P N1 N2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMR2_1N N2 N1 F2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMR2_3P N3 N2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMR2_3N N2 N3 F2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMR4_3P N3 N4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMR4_3N N4 N3 F4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMR5_6P N6 N5 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMR5_6N N5 N6 F1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMR7_6P N6 N7 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMR7_6N N7 N6 F3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMR7_8P N8 N7 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMR7_8N N7 N8 F3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMR10_9P N9 N10 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMR10_9N N10 N9 F2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMR10_11P N11 N10 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMR10_11N N10 N11 F2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMR12_11P N11 N12 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMR12_11N N12 N11 F4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMR13_14P N14 N13 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMR13_14N N13 N14 F1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMR15_14P N14 N15 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMR15_14N N15 N14 F3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMR15_16P N16 N15 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMR15_16N N15 N16 F3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* column CCEs, A = the complement node: PMOS gate A pulls B up through the header of B's row, NMOS gate B pulls A down
XMC1_5P N5 N1 H2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMC1_5N N1 N5 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMC9_5P N5 N9 H2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMC9_5N N9 N5 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMC9_13P N13 N9 H4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMC9_13N N9 N13 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMC6_2P N2 N6 H1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMC6_2N N6 N2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMC6_10P N10 N6 H3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMC6_10N N6 N10 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMC14_10P N10 N14 H3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMC14_10N N14 N10 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMC3_7P N7 N3 H2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMC3_7N N3 N7 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMC11_7P N7 N11 H2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMC11_7N N11 N7 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMC11_15P N15 N11 H4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMC11_15N N11 N15 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMC8_4P N4 N8 H1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMC8_4N N8 N4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMC8_12P N12 N8 H3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMC8_12N N8 N12 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMC16_12P N12 N16 H3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
XMC16_12N N16 N12 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* footers, one per column, and headers, one per row, on while GATE is low; each takes the phase pair of a node it carries
XMF1 F1 PH2B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF2 F2 PH3B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF3 F3 PH1B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF4 F4 PH3B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMH1 H1 PH1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMH2 H2 PH2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMH3 H3 PH3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMH4 H4 PH2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter from N4
XMO1N Q N4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMO2N Q N4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMOP Q N4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
.ENDS mw_hydralatch_1
