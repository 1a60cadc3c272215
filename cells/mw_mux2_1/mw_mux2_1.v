// mw_mux2_1: transmission-gate 2:1 mux
`timescale 1ns / 1ps
`celldefine
module mw_mux2_1 (X, A0, A1, S, VPWR, VGND, VPB, VNB);
  output X;
  input A0;
  input A1;
  input S;
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;

  assign X = S ? A1 : A0;
endmodule
`endcelldefine
