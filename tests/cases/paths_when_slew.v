// ----------------------------------------------------------------------------
// paths_when_slew.v : a cell with two when groups driving an inverter
// ----------------------------------------------------------------------------

module when_slew (a, p, q, y);
  input a;
  input p;
  input q;
  output y;
  wire n1;

  test_a21oi u1 (.A1(p), .A2(q), .B1(a), .Y(n1));
  test_inv   u2 (.A(n1), .Y(y));
endmodule
