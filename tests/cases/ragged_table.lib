/* a table with three values in a row of a 2x2 table */
library (broken) {
  cell (dly_inv2_1) {
    pin (X) {
      timing () {
        related_pin : "A";
        cell_rise (t) {
          index_1 ("0.02, 1.2");
          index_2 ("0.001, 0.1");
          values ("0.1, 0.2, 0.3", "0.4, 0.5");
        }
      }
    }
  }
}
