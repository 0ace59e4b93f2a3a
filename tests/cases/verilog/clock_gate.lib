library (verilog_clock_gate) {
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
  cell (clock_gate) {
    clock_gating_integrated_cell : latch_posedge_precontrol;
    statetable ("CLK ENA SE", "IQ") { \
       table : "L L L : - : L , \
                L L H : - : H ,\
                L H L : - : H ,\
                L H H : - : H ,\
                H - - : - : N "; }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : output;
      state_function : "CLK & IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("11, 12", "21, 22");
        }
        cell_fall (delay_2x2) {
          values ("13, 14", "23, 24");
        }
      }
    }
    pin (CLK) {
      clock : true;
      clock_gate_clock_pin : true;
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_2) {
          values ("31, 32");
        }
        fall_constraint (width_2) {
          values ("33, 34");
        }
      }
    }
    pin (ENA) {
      clock_gate_enable_pin : true;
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
    pin (SE) {
      clock_gate_test_pin : true;
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("51, 52", "53, 54");
        }
        fall_constraint (constraint_2x2) {
          values ("55, 56", "57, 58");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("1, 2", "3, 4");
        }
        fall_constraint (constraint_2x2) {
          values ("5, 6", "7, 8");
        }
      }
    }
  }
}
