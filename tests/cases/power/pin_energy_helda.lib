library (helda_pins) {
  cell (DFFHQNx1_ASAP7_75t_R) {
    pin (CLK) {
      direction : input;
      internal_power () {
        when : "D & QN";
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.9, 0.91, 0.97, 0.93, 0.94, 0.95, 0.96");
        }
      }
      internal_power () {
        when : "!D & QN";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.4, 0.41, 0.35, 0.43, 0.44, 0.45, 0.46");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.6, 0.61, 0.36, 0.63, 0.64, 0.65, 0.66");
        }
      }
    }
    pin (D) {
      direction : input;
    }
    pin (QN) {
      direction : output;
    }
  }
}
