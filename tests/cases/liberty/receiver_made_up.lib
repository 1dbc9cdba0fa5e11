/* Written by the unit test LibertyWriter.ReceiverReadersFixtureIsWhatTheWriterWrites from a made-up cell whose values are not measured */
library (receiver_made_up) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  default_operating_conditions : PVT_0P7V_25C;
  default_max_transition : 320;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  lu_table_template (delay_template_3x3_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20");
    index_2 ("0.5, 1, 2");
  }
  lu_table_template (receiver_capacitance_template_9_1) {
    variable_1 : input_net_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
  }
  cell (RECEIVER_MADE_UP_X1) {
    area : 0.0875;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.625;
      rise_capacitance : 0.5;
      fall_capacitance : 0.625;
      max_transition : 320;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_capacitance_template_9_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          values ( \
            "0.375, 0.3875, 0.4, 0.4125, 0.425, 0.4375, 0.45, 0.4625, 0.475" \
          );
        }
        receiver_capacitance1_fall (receiver_capacitance_template_9_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          values ( \
            "0.625, 0.6625, 0.7, 0.7375, 0.775, 0.8125, 0.85, 0.8875, 0.925" \
          );
        }
        receiver_capacitance2_rise (receiver_capacitance_template_9_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          values ( \
            "0.875, 0.9375, 1, 1.0625, 1.125, 1.1875, 1.25, 1.3125, 1.375" \
          );
        }
        receiver_capacitance2_fall (receiver_capacitance_template_9_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          values ( \
            "1.125, 1.3125, 1.5, 1.6875, 1.875, 2.0625, 2.25, 2.4375, 2.625" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.6875;
      rise_capacitance : 0.5625;
      fall_capacitance : 0.6875;
      max_transition : 320;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_capacitance_template_9_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          values ( \
            "0.4375, 0.45, 0.4625, 0.475, 0.4875, 0.5, 0.5125, 0.525, 0.5375" \
          );
        }
        receiver_capacitance1_fall (receiver_capacitance_template_9_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          values ( \
            "0.6875, 0.725, 0.7625, 0.8, 0.8375, 0.875, 0.9125, 0.95, 0.9875" \
          );
        }
        receiver_capacitance2_rise (receiver_capacitance_template_9_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          values ( \
            "0.9375, 1, 1.0625, 1.125, 1.1875, 1.25, 1.3125, 1.375, 1.4375" \
          );
        }
        receiver_capacitance2_fall (receiver_capacitance_template_9_1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
          values ( \
            "1.1875, 1.375, 1.5625, 1.75, 1.9375, 2.125, 2.3125, 2.5, 2.6875" \
          );
        }
      }
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(A * B)";
      max_capacitance : 12.5;
      max_transition : 320;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3_1) {
          index_1 ("5, 10, 20");
          index_2 ("0.5, 1, 2");
          values ( \
            "18.625, 19.75, 22", \
            "26.125, 27.375, 29.75", \
            "41.125, 42.5, 45" \
          );
        }
        rise_transition (delay_template_3x3_1) {
          index_1 ("5, 10, 20");
          index_2 ("0.5, 1, 2");
          values ( \
            "28.625, 29.75, 32", \
            "36.125, 37.375, 39.75", \
            "51.125, 52.5, 55" \
          );
        }
        cell_fall (delay_template_3x3_1) {
          index_1 ("5, 10, 20");
          index_2 ("0.5, 1, 2");
          values ( \
            "38.625, 39.75, 42", \
            "46.125, 47.375, 49.75", \
            "61.125, 62.5, 65" \
          );
        }
        fall_transition (delay_template_3x3_1) {
          index_1 ("5, 10, 20");
          index_2 ("0.5, 1, 2");
          values ( \
            "48.625, 49.75, 52", \
            "56.125, 57.375, 59.75", \
            "71.125, 72.5, 75" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3_1) {
          index_1 ("5, 10, 20");
          index_2 ("0.5, 1, 2");
          values ( \
            "18.625, 19.75, 22", \
            "26.125, 27.375, 29.75", \
            "41.125, 42.5, 45" \
          );
        }
        rise_transition (delay_template_3x3_1) {
          index_1 ("5, 10, 20");
          index_2 ("0.5, 1, 2");
          values ( \
            "28.625, 29.75, 32", \
            "36.125, 37.375, 39.75", \
            "51.125, 52.5, 55" \
          );
        }
        cell_fall (delay_template_3x3_1) {
          index_1 ("5, 10, 20");
          index_2 ("0.5, 1, 2");
          values ( \
            "38.625, 39.75, 42", \
            "46.125, 47.375, 49.75", \
            "61.125, 62.5, 65" \
          );
        }
        fall_transition (delay_template_3x3_1) {
          index_1 ("5, 10, 20");
          index_2 ("0.5, 1, 2");
          values ( \
            "48.625, 49.75, 52", \
            "56.125, 57.375, 59.75", \
            "71.125, 72.5, 75" \
          );
        }
      }
    }
  }
}
