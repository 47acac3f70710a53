// ----------------------------------------------------------------------------
// chain_ihp-sg13g2.v : timed path of named sg13g2 cells
// ----------------------------------------------------------------------------

module chain (a, b, c, y);
  input a;
  input b;
  input c;
  output y;
  wire n1, n2, n3, n4, n5, n6;

  sg13g2_inv_1   u1 (.A(a),  .Y(n1));
  sg13g2_nand2_1 u2 (.A(n1), .B(b),  .Y(n2));
  sg13g2_nand4_1 u3 (.A(b),  .B(b),  .C(b), .D(n2), .Y(n3));
  sg13g2_inv_1   u4 (.A(n3), .Y(n4));
  sg13g2_a21oi_1 u5 (.A1(b), .A2(c), .B1(n4), .Y(n5));
  sg13g2_mux2_1  u6 (.A0(n5), .A1(b), .S(c), .X(n6));
  sg13g2_inv_8   u7 (.A(n6), .Y(y));
endmodule
