// Read-out block: eight bits loaded serially, read one at a time over a shared tri-state bus
module readout (clk, shift, din, sel, addr, dout, status);
  input clk;
  input shift;
  input din;
  input sel;
  input [1:0] addr;
  output dout;
  output status;

  wire [7:0] bits;
  wire sel_q;
  wire [3:0] pick;
  wire [3:0] decoded;
  wire [3:0] enable;
  wire bus_n;
  wire bus;

  // storage chain, shifts while shift is high
  sky130_fd_sc_hd__edfxtp_1 bit0 (.CLK(clk), .D(din), .DE(shift), .Q(bits[0]));
  sky130_fd_sc_hd__edfxtp_1 bit1 (.CLK(clk), .D(bits[0]), .DE(shift), .Q(bits[1]));
  sky130_fd_sc_hd__edfxtp_1 bit2 (.CLK(clk), .D(bits[1]), .DE(shift), .Q(bits[2]));
  sky130_fd_sc_hd__edfxtp_1 bit3 (.CLK(clk), .D(bits[2]), .DE(shift), .Q(bits[3]));
  sky130_fd_sc_hd__edfxtp_1 bit4 (.CLK(clk), .D(bits[3]), .DE(shift), .Q(bits[4]));
  sky130_fd_sc_hd__edfxtp_1 bit5 (.CLK(clk), .D(bits[4]), .DE(shift), .Q(bits[5]));
  sky130_fd_sc_hd__edfxtp_1 bit6 (.CLK(clk), .D(bits[5]), .DE(shift), .Q(bits[6]));
  sky130_fd_sc_hd__edfxtp_1 bit7 (.CLK(clk), .D(bits[6]), .DE(shift), .Q(bits[7]));

  // bit select, and the driver enables decoded from the address and registered, so that they
  // change together at the clock edge instead of passing the decoder's glitches to the bus
  sky130_fd_sc_hd__dfxtp_1 sel_reg (.CLK(clk), .D(sel), .Q(sel_q));

  sky130_fd_sc_hd__nor2_1 decode0 (.A(addr[1]), .B(addr[0]), .Y(decoded[0]));
  sky130_fd_sc_hd__and2b_1 decode1 (.A_N(addr[1]), .B(addr[0]), .X(decoded[1]));
  sky130_fd_sc_hd__and2b_1 decode2 (.A_N(addr[0]), .B(addr[1]), .X(decoded[2]));
  sky130_fd_sc_hd__and2_1 decode3 (.A(addr[0]), .B(addr[1]), .X(decoded[3]));

  sky130_fd_sc_hd__dfxtp_1 enable_reg0 (.CLK(clk), .D(decoded[0]), .Q(enable[0]));
  sky130_fd_sc_hd__dfxtp_1 enable_reg1 (.CLK(clk), .D(decoded[1]), .Q(enable[1]));
  sky130_fd_sc_hd__dfxtp_1 enable_reg2 (.CLK(clk), .D(decoded[2]), .Q(enable[2]));
  sky130_fd_sc_hd__dfxtp_1 enable_reg3 (.CLK(clk), .D(decoded[3]), .Q(enable[3]));

  // bit select within each pair
  mw_mux2_1 pick0 (.A0(bits[0]), .A1(bits[1]), .S(sel_q), .X(pick[0]));
  mw_mux2_1 pick1 (.A0(bits[2]), .A1(bits[3]), .S(sel_q), .X(pick[1]));
  mw_mux2_1 pick2 (.A0(bits[4]), .A1(bits[5]), .S(sel_q), .X(pick[2]));
  mw_mux2_1 pick3 (.A0(bits[6]), .A1(bits[7]), .S(sel_q), .X(pick[3]));

  // bus drivers
  mw_einvp_1 drive0 (.A(pick[0]), .TE(enable[0]), .Z(bus_n));
  mw_einvp_1 drive1 (.A(pick[1]), .TE(enable[1]), .Z(bus_n));
  mw_einvp_1 drive2 (.A(pick[2]), .TE(enable[2]), .Z(bus_n));
  mw_einvp_1 drive3 (.A(pick[3]), .TE(enable[3]), .Z(bus_n));

  // bus receiver, output register, and the status latch that holds the bus through the low clock phase
  mw_inv_1 receive (.A(bus_n), .Y(bus));
  sky130_fd_sc_hd__dfxtp_1 dout_reg (.CLK(clk), .D(bus), .Q(dout));
  mw_dicelatch_1 status_latch (.D(bus), .GATE(clk), .Q(status));
endmodule
