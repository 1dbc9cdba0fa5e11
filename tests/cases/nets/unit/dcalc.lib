/* Made-up cells for the unit tests of dcalc. The slew tables do not depend on load, and the
   rise and fall tables and thresholds differ. */
library (net_unit_dcalc) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  cell (driver_cell) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.5;
      fall_capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay) {
          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4, 8");
          values ("9, 12, 18, 30", "10, 13, 19, 31", "12, 15, 21, 33");
        }
        rise_transition (delay) {
          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4, 8");
          values ("16, 16, 16, 16", "16, 16, 16, 16", "16, 16, 16, 16");
        }
        cell_fall (delay) {
          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4, 8");
          values ("11, 13, 17, 25", "13, 15, 19, 27", "17, 19, 23, 31");
        }
        fall_transition (delay) {
          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4, 8");
          values ("40, 40, 40, 40", "40, 40, 40, 40", "40, 40, 40, 40");
        }
      }
    }
  }
  cell (untimed_driver) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.5;
      fall_capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "A";
    }
  }
  cell (rise_heavy) {
    pin (A) {
      direction : input;
      rise_capacitance : 1.5;
      fall_capacitance : 0.5;
    }
  }
}
