/*
Made-up library in the layout of the kit files, for the Liberty unit tests.
All numbers are invented.
*/
library (small_kit) {
  /* header */
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.65);
  voltage_map (VSS, 0);
  input_threshold_pct_fall : 45;
  input_threshold_pct_rise : 55;
  nom_process : 1.5;
  nom_temperature : 30;
  nom_voltage : 0.65;
  output_threshold_pct_fall : 48;
  output_threshold_pct_rise : 52;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 15;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 85;
  operating_conditions (fast_corner) {
    process : 0.9;
    temperature : -10;
    voltage : 0.72;
  }
  operating_conditions (typical_corner) {
    process : 1.5;
    temperature : 30;
    voltage : 0.65;
  }
  default_operating_conditions : typical_corner;
  lu_table_template (delay_template_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("4, 8, 16");
    index_2 ("0.5, 2");
  }
  cell (AOI22xp5_ASAP7_75t_R) {
    area : 0.5
    pg_pin (VDD) {
      direction : input;
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (Y) {
      direction : output;
      function : "!((A1 * A2) + \
(B1 * B2))";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        cell_rise (delay_template_3x2) {
          index_1 ("4, 8, 16");
          index_2 ("0.5, 2");
          values ( \
            "11, 12", \
            "13, 14", \
            "15, 16" \
          );
        }
        rise_transition (delay_template_3x2) {
          index_1 ("4, 8, 16");
          index_2 ("0.5, 2");
          values ("21, 22", "23, 24", "25, 26");
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        cell_fall (delay_template_3x2) {
          index_1 ("4, 8, 16");
          index_2 ("0.5, 2");
          values ("31, 32", "33, 34", "35, 36");
        }
        fall_transition (delay_template_3x2) {
          index_1 ("4, 8, 16");
          index_2 ("0.5, 2");
          values ("41, 42", "43, 44", "45, 46");
        }
      }
      // power tables keep their own grid and are not timing tables
      internal_power () {
        rise_power (power_template) {
          index_1 ("1, 2");
          index_2 ("3, 4");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
    pin (A1, A2) {
      direction : input;
      capacitance : 0.4;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.3;
    }
    pin (B2) {
      direction : input;
      capacitance : 0.3;
    }
  }
  cell (MIXED_GRID_X1) {
    area : 0.25;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_template_3x2) {
          index_1 ("4, 8, 16");
          index_2 ("0.5, 2");
          values ("1, 2", "3, 4", "5, 6");
        }
        cell_fall (delay_template_3x2) {
          index_1 ("4, 8, 32");
          index_2 ("0.5, 2");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
    pin (A) {
      direction : input;
    }
  }
  cell (NO_FUNCTION_X1) {
    area : 0.25;
    pin (Y) {
      direction : output;
    }
  }
}
