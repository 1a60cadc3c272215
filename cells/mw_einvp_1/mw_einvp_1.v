// mw_einvp_1: tri-state inverter, enabled by TE high
`timescale 1ns / 1ps
`celldefine
module mw_einvp_1 (Z, A, TE, VPWR, VGND, VPB, VNB);
  output Z;
  input A;
  input TE;
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;

  notif1 (Z, A, TE);
endmodule
`endcelldefine
