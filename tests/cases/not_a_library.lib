/* a file that starts with a cell, not a library */
cell (dly_inv2_1) {
  area : 5.4432;
}
