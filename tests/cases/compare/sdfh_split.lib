library (compare_sdfh_split) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  cell (SDFHx1_ASAP7_75t_R) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(D & !SE) | (SE & SI)";
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (scalar) { values ("31"); }
        rise_transition (scalar) { values ("14"); }
        cell_fall (scalar) { values ("29"); }
        fall_transition (scalar) { values ("12"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        when : "!D & !SE & !SI";
        cell_rise (scalar) { values ("28"); }
        rise_transition (scalar) { values ("13"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        when : "D & SE & !SI";
        cell_rise (scalar) { values ("29"); }
        rise_transition (scalar) { values ("13"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        when : "!D & !SE & SI";
        cell_rise (scalar) { values ("30"); }
        rise_transition (scalar) { values ("13"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        when : "!D & SE & !SI";
        cell_rise (scalar) { values ("31"); }
        rise_transition (scalar) { values ("13"); }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) { values ("33"); }
        fall_constraint (scalar) { values ("35"); }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("12"); }
        fall_constraint (scalar) { values ("9"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "SI & !SE";
        rise_constraint (scalar) { values ("12"); }
        fall_constraint (scalar) { values ("9"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!SI & !SE";
        rise_constraint (scalar) { values ("11"); }
        fall_constraint (scalar) { values ("8"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-3"); }
        fall_constraint (scalar) { values ("-5"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "SI & !SE";
        rise_constraint (scalar) { values ("-3"); }
        fall_constraint (scalar) { values ("-5"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!SI & !SE";
        rise_constraint (scalar) { values ("-4"); }
        fall_constraint (scalar) { values ("-6"); }
      }
    }
    pin (SE) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("18"); }
        fall_constraint (scalar) { values ("15"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-2"); }
        fall_constraint (scalar) { values ("-4"); }
      }
    }
    pin (SI) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("14"); }
        fall_constraint (scalar) { values ("11"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-6"); }
        fall_constraint (scalar) { values ("-1"); }
      }
    }
  }
}
