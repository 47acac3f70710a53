// ----------------------------------------------------------------------------
// comb.v : small combinational design for library mapping
// ----------------------------------------------------------------------------

module comb (a, b, c, d, majority, parity, select);
  input a;
  input b;
  input c;
  input d;
  output majority;
  output parity;
  output select;

  assign majority = (a & b) | (a & c) | (b & c);
  assign parity   = a ^ b ^ c ^ d;
  assign select   = d ? a : b;
endmodule
