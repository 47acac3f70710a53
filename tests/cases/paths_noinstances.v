// ----------------------------------------------------------------------------
// paths_noinstances.v : ports and a wire but no cell
// ----------------------------------------------------------------------------

module chain (a, b, y);
  input a;
  input b;
  output y;

  assign y = a & b;
endmodule
