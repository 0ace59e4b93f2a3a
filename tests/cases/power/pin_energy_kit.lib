library (kit_pins_case) {
  cell (DFFHQNx1_ASAP7_75t_R) {
    pin (QN) {
      direction : output;
    }
    pin (CLK) {
      direction : input;
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.51, 0.52, 0.53, 0.54, 0.55, 0.56, 0.57");
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VSS;
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.41, 0.42, 0.43, 0.44, 0.45, 0.46, 0.47");
        }
      }
      internal_power () {
        when : "!D";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.21, 0.22, 0.23, 0.24, 0.25, 0.26, 0.27");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.31, 0.32, 0.33, 0.34, 0.35, 0.36, 0.37");
        }
      }
      internal_power () {
        when : "!D";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.11, 0.12, 0.13, 0.14, 0.15, 0.16, 0.17");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
        }
      }
    }
    pin (D) {
      direction : input;
    }
  }
}
