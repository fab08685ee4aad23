/* a Liberty file with an attribute that lacks its semicolon */
library (broken) {
  time_unit : "1ns"
  cell (dly_inv2_1) {
    area : 5.4432;
  }
}
