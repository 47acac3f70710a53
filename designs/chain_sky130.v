// ----------------------------------------------------------------------------
// chain_sky130.v : timed path of named sky130 cells
// ----------------------------------------------------------------------------

module chain (a, b, c, y);
  input a;
  input b;
  input c;
  output y;
  wire n1, n2, n3, n4, n5, n6;

  sky130_fd_sc_hd__inv_1   u1 (.A(a),  .Y(n1));
  sky130_fd_sc_hd__nand2_1 u2 (.A(n1), .B(b),  .Y(n2));
  sky130_fd_sc_hd__nand4_1 u3 (.A(b),  .B(b),  .C(b), .D(n2), .Y(n3));
  sky130_fd_sc_hd__inv_1   u4 (.A(n3), .Y(n4));
  sky130_fd_sc_hd__a21oi_1 u5 (.A1(b), .A2(c), .B1(n4), .Y(n5));
  sky130_fd_sc_hd__mux2_1  u6 (.A0(n5), .A1(b), .S(c), .X(n6));
  sky130_fd_sc_hd__inv_8   u7 (.A(n6), .Y(y));
endmodule
