/* sg13g2_dfrbp_1 for the off-grid draw tests, written as plain text with a few of its constraint tables. */
library (wisket_offgrid) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.001, 0.3");
  }
  lu_table_template (constraint_template_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.3294, 2.5074");
    index_2 ("0.0186, 0.3294, 1.263");
  }
  lu_table_template (constraint_template_2x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0966, 0.6408");
    index_2 ("0.05, 0.174, 0.6408, 2.5074");
  }
  lu_table_template (pulse_template_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.26748, 1.263");
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.18, 0.42", \
            "0.26, 0.51" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template_3) {
          index_1 ("0.0186, 0.26748, 1.263");
          values ( \
            "0.11, 0.15, 0.31" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1, 0.09, 0.08", \
            "0.12, 0.11, 0.1", \
            "0.2, 0.19, 0.17" \
          );
        }
        fall_constraint (constraint_template_2x4) {
          index_1 ("0.0966, 0.6408");
          index_2 ("0.05, 0.174, 0.6408, 2.5074");
          values ( \
            "0.1, 0.09, 0.06, 0.02", \
            "0.13, 0.12, 0.09, 0.05" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.05, 0.04, 0.03", \
            "0.07, 0.06, 0.05", \
            "0.12, 0.11, 0.1" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_template_3) {
          index_1 ("0.0186, 0.26748, 1.263");
          values ( \
            "0.12, 0.22, 0.42" \
          );
        }
      }
    }
  }
}
