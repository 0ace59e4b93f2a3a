library (garbled) {
  time_unit : "1ps" ;
  cell (DFFHQNx1_ASAP7_75t_R) {
    pin (D) {
      direction : input ;
      capacitance : 0.5
