/* a table whose index_2 falls */
library (broken) {
  cell (dly_inv2_1) {
    pin (X) {
      timing () {
        related_pin : "A";
        cell_rise (t) {
          index_1 ("0.02, 1.2");
          index_2 ("0.1, 0.001");
          values ("0.3, 0.1", "0.5, 0.4");
        }
      }
    }
  }
}
