// ----------------------------------------------------------------------------
// paths_unknown.v : chain with a cell the library lacks
// ----------------------------------------------------------------------------

module chain (a, b, y);
  input a;
  input b;
  output y;
  wire n1;

  test_inv   u1 (.A(a),  .Y(n1));
  test_nor2  u2 (.A(n1), .B(b), .Y(y));
endmodule
