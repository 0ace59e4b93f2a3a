library (user_errors) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  cell (flop) {
    pin () {
      direction : input;
    }
  }
}
