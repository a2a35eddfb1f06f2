library (small) {
  capacitive_load_unit : "1pF";
  cell (SMALL_C) {
    area : 0;
    pin (PAD) {
      direction : input;
      capacitance : 0.238000;
      rise_capacitance : 0.000000;
      fall_capacitance : 0.000000;
    }
  }
}
