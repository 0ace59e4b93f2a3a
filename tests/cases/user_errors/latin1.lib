library (user_errors) {
  /* copied from a file saved as Latin-1: µm */
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  cell (flop) {
    pin (D) {
      direction : input;
    }
  }
}
