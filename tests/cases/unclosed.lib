/* a Liberty file whose cell group is never closed */
library (broken) {
  time_unit : "1ns";
  cell (dly_inv2_1) {
    area : 5.4432;
}
