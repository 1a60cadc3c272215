* A stand-in with the latch's ports: GATE charges Q through 1 kohm into 0.5 pF, and one NMOS so
* that the deck sees a transistor.
.subckt mw_dicelatch_1 D GATE Q VGND VNB VPB VPWR
R1 GATE Q 1k
C1 Q VGND 0.5p
XM1 VGND D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends mw_dicelatch_1
