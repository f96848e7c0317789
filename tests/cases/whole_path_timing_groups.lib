library (whole_path_timing_groups) {
  cell (agcell7__ha_1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (COUT) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
      }
    }
    pin (SUM) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
      }
    }
  }
}
