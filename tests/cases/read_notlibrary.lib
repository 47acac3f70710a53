/* A cell group at top level instead of a library */
cell (loose_inv) {
  area : 1;
  pin (A) {
    direction : input;
  }
}
