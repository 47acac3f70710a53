// ----------------------------------------------------------------------------
// paths_when.v : one cell whose timed arc has two when groups
// ----------------------------------------------------------------------------

module when_cell (a, p, q, y);
  input a;
  input p;
  input q;
  output y;

  test_a21oi u1 (.A1(p), .A2(q), .B1(a), .Y(y));
endmodule
