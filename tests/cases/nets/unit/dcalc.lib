/* Made-up cells for the unit tests of dcalc. The slew tables do not depend on load, and the
   rise and fall tables and thresholds differ. The receiver's capacitance before and after the
   delay threshold equals its whole-swing pin capacitance at every slew. */
library (net_unit_dcalc) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (receiver_capacitance_template_9_1) {
    variable_1 : input_net_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
  }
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
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_capacitance_template_9_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          values ("1.5, 1.5, 1.5, 1.5, 1.5, 1.5, 1.5, 1.5, 1.5");
        }
        receiver_capacitance1_fall (receiver_capacitance_template_9_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          values ("0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5");
        }
        receiver_capacitance2_rise (receiver_capacitance_template_9_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          values ("1.5, 1.5, 1.5, 1.5, 1.5, 1.5, 1.5, 1.5, 1.5");
        }
        receiver_capacitance2_fall (receiver_capacitance_template_9_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          values ("0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5");
        }
      }
    }
  }
}
