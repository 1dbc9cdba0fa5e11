/* Made-up cells for the unit tests of the net reduction. */
library (net_unit_receivers) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  cell (driver_cell) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.5;
      fall_capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (even_receiver) {
    pin (A) {
      direction : input;
      rise_capacitance : 1.0;
      fall_capacitance : 1.0;
    }
  }
  cell (rise_heavy) {
    pin (A) {
      direction : input;
      rise_capacitance : 1.5;
      fall_capacitance : 0.5;
    }
  }
  cell (fall_heavy) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.5;
      fall_capacitance : 1.5;
    }
  }
  cell (no_capacitance) {
    pin (A) {
      direction : input;
      capacitance : 1.0;
    }
  }
}
