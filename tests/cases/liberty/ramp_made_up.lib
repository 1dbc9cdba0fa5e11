/* Written by hand for the test dcalc_compare from a made-up cell whose values are not measured */
library (ramp_made_up) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 30");
    index_2 ("1, 5");
  }
  cell (RAMP_MADE_UP_X1) {
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        when : "(B)";
        cell_rise (delay_template_2x2) {
          values ("9, 21", "13, 27");
        }
        cell_fall (delay_template_2x2) {
          values ("8, 19", "12, 25");
        }
        rise_transition (delay_template_2x2) {
          values ("12, 28", "20, 44");
        }
        fall_transition (delay_template_2x2) {
          values ("10, 24", "18, 40");
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (delay_template_2x2) {
          values ("10, 22", "14, 28");
        }
        cell_fall (delay_template_2x2) {
          values ("9, 20", "13, 26");
        }
        rise_transition (delay_template_2x2) {
          index_1 ("10, 30");
          index_2 ("1, 5");
          values ("14, 30", "22, 46");
        }
        fall_transition (delay_template_2x2) {
          index_1 ("10, 30");
          index_2 ("1, 5");
          values ("11, 25", "19, 41");
        }
      }
    }
  }
  cell (RAMP_GARBLED_X1) {
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        rise_transition (delay_template_2x2) {
          values ("12, 28", "20");
        }
        fall_transition (delay_template_2x2) {
          values ("10, 24", "18, abc");
        }
      }
    }
  }
}
