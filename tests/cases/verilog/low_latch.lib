library (verilog_low_latch) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 20");
    index_2 ("0.72, 2.88");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("20, 80");
    index_2 ("5, 20");
  }
  lu_table_template (width_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("20, 80");
  }
  cell (low_latch) {
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) {
          values ("11, 12", "21, 22");
        }
        cell_fall (delay_2x2) {
          values ("13, 14", "23, 24");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("15, 16", "25, 26");
        }
        cell_fall (delay_2x2) {
          values ("17, 18", "27, 28");
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (width_2) {
          values ("33, 34");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("41, 42", "43, 44");
        }
        fall_constraint (constraint_2x2) {
          values ("45, 46", "47, 48");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("-1, -2", "-3, -4");
        }
        fall_constraint (constraint_2x2) {
          values ("-5, -6", "-7, -8");
        }
      }
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "!CLK";
    }
  }
}
