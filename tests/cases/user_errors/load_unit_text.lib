library (user_errors) {
  time_unit : "1ps";
  capacitive_load_unit (one, ff);
  cell (flop) {
    pin (D) {
      direction : input;
    }
  }
}
