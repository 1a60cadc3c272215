// mw_hydralatch_1: Hydra-DICE latch, transparent while GATE is high
`timescale 1ns / 1ps
`celldefine
module mw_hydralatch_1 (Q, D, GATE, VPWR, VGND, VPB, VNB);
  output Q;
  input D;
  input GATE;
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;

  reg IQ;

  always @(D or GATE)
    if (GATE)
      IQ = D;

  buf (Q, IQ);

endmodule
`endcelldefine
