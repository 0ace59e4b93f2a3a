library (compare_icg_pair) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  cell (ICGx1_ASAP7_75t_R) {
    clock_gating_integrated_cell : latch_posedge_precontrol;
    pin (GCLK) {
      direction : output;
      clock_gate_out_pin : true;
      state_function : "CLK & IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (scalar) { values ("21"); }
        rise_transition (scalar) { values ("12"); }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        cell_fall (scalar) { values ("23"); }
        fall_transition (scalar) { values ("11"); }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) { values ("30"); }
        fall_constraint (scalar) { values ("31"); }
      }
    }
    pin (ENA) {
      direction : input;
      clock_gate_enable_pin : true;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("15"); }
        fall_constraint (scalar) { values ("16"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-5"); }
        fall_constraint (scalar) { values ("-6"); }
      }
    }
    pin (SE) {
      direction : input;
      clock_gate_test_pin : true;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("14"); }
        fall_constraint (scalar) { values ("17"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-4"); }
        fall_constraint (scalar) { values ("-7"); }
      }
    }
  }
}
