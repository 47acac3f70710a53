// ----------------------------------------------------------------------------
// write_nand4.v : one sg13g2 nand4_1 driving an output port
// ----------------------------------------------------------------------------

module one_nand4 (a, b, c, d, y);
  input a, b, c, d;
  output y;

  sg13g2_nand4_1 u1 (.A(a), .B(b), .C(c), .D(d), .Y(y));
endmodule
