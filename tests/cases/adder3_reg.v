// adder3_reg.v -- the three-bit ripple adder of adder3.v between registers:
// its inputs and its outputs each taken at the rising edge of clk.  Yosys
// maps the registers onto the flip-flop's Liberty (dfflibmap) and the
// adder onto the cell set's (abc); OpenSTA times every register-to-register
// path at the spec's clock, and the path from cin's register through the
// carry of all three bits to s[2]'s register is simulated at transistor
// level.
module adder3_reg (input clk, input [2:0] a, input [2:0] b, input cin, output reg [2:0] s, output reg cout);
  reg [2:0] ra;
  reg [2:0] rb;
  reg rc;
  always @(posedge clk) begin
    ra <= a;
    rb <= b;
    rc <= cin;
    {cout, s} <= ra + rb + rc;
  end
endmodule
