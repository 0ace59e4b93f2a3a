library (garbled) {
  time_unit : "1ps" ;
  cell (SDFHx1_ASAP7_75t_R) {
    pin (SI) {
      direction : input ;
      capacitance : 0.5
