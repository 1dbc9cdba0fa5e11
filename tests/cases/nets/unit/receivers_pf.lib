/* The receivers of receivers.lib in picofarads. */
library (net_unit_receivers_pf) {
  time_unit : "1ps";
  capacitive_load_unit (1, pf);
  cell (driver_cell) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.0005;
      fall_capacitance : 0.0005;
    }
  }
  cell (even_receiver) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.001;
      fall_capacitance : 0.001;
    }
  }
}
