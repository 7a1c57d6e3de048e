library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (xn2) {
    area : 1.0;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "!(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!B";
        cell_fall (grid2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.040, 0.060", \
            "0.080, 0.100" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B";
        cell_fall (grid2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.060, 0.080", "0.100, 0.120");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "A";
        cell_rise (grid2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.060, 0.080", "0.100, 0.120");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "!A";
        cell_rise (grid2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.040, 0.060", "0.080, 0.100");
        }
      }
    }
  }
}
