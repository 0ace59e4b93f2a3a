library (verilog_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_3x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.00288, 0.00576, 0.01152");
    index_2 ("0.005, 0.01, 0.02");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.02, 0.04");
    index_2 ("0.02, 0.04, 0.08");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.005, 0.01, 0.02");
  }
  cell (reset_flop) {
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("0.031, 0.032, 0.033");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.011, 0.012, 0.013", "0.014, 0.015, 0.016", "0.017, 0.018, 0.019");
        }
        fall_constraint (constraint_3x3) {
          values ("0.021, 0.022, 0.023", "0.024, 0.025, 0.026", "0.027, 0.028, 0.029");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ("-0.001, -0.002, -0.003", "-0.004, -0.005, -0.006", "-0.007, -0.008, -0.009");
        }
        fall_constraint (constraint_3x3) {
          values ("0.001, 0.002, 0.003", "0.004, 0.005, 0.006", "0.007, 0.008, 0.009");
        }
      }
    }
    pin (RN) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ("0.071, 0.072, 0.073", "0.074, 0.075, 0.076", "0.077, 0.078, 0.079");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ("0.081, 0.082, 0.083", "0.084, 0.085, 0.086", "0.087, 0.088, 0.089");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("0.041, 0.042, 0.043", "0.044, 0.045, 0.046", "0.047, 0.048, 0.049");
        }
        cell_fall (delay_3x3) {
          values ("0.051, 0.052, 0.053", "0.054, 0.055, 0.056", "0.057, 0.058, 0.059");
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_3x3) {
          values ("0.061, 0.062, 0.063", "0.064, 0.065, 0.066", "0.067, 0.068, 0.069");
        }
      }
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RN";
    }
  }
}
