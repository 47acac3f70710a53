// ----------------------------------------------------------------------------
// write_inverter.v : one inverter of the synthetic library
// ----------------------------------------------------------------------------

module one_inverter (a, y);
  input a;
  output y;

  test_inv u1 (.A(a), .Y(y));
endmodule
