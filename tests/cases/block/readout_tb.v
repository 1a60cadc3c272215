// Testbench of the read-out block: shift in eight bits, read each back over the bus
`timescale 1ns / 1ps
module readout_tb;
  reg clk = 0;
  reg shift = 0;
  reg din = 0;
  reg sel = 0;
  reg [1:0] addr = 0;
  wire dout;
  wire status;
  reg [7:0] pattern = 8'b1011_0010;
  integer index;
  integer errors = 0;
  integer floating = 0;

  readout dut (.clk(clk), .shift(shift), .din(din), .sel(sel), .addr(addr), .dout(dout), .status(status));

  always #5 clk = !clk;

  // the bus is driven at every sampling edge once reading starts
  always @(posedge clk)
    if (!shift && $time > 200 && dut.bus_n !== 1'b0 && dut.bus_n !== 1'b1)
      floating = floating + 1;

  initial begin
    // pattern[7] goes in first and ends in bits[7]
    shift = 1;
    for (index = 7; index >= 0; index = index - 1) begin
      din = pattern[index];
      @(negedge clk);
    end
    shift = 0;
    @(negedge clk);
    @(negedge clk);

    for (index = 0; index < 8; index = index + 1) begin
      addr = index / 2;
      sel = index % 2;
      @(negedge clk);
      @(negedge clk);
      @(negedge clk);
      if (dout !== pattern[index]) begin
        errors = errors + 1;
        $display("read bit %0d: dout %b, expected %b", index, dout, pattern[index]);
      end
      // the status latch closed at the last falling clock edge on the bit now on the bus
      if (status !== pattern[index]) begin
        errors = errors + 1;
        $display("read bit %0d: status %b, expected %b", index, status, pattern[index]);
      end
    end
    $display("reads=8 errors=%0d floating=%0d", errors, floating);
    $finish;
  end
endmodule
