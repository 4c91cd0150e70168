/* sg13g2_dfrbp_2 and sg13g2_sdfbbp_1 for the link tests, written as plain text with round pin capacitances and no timing. */
library (wisket_direct) {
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
  cell (sg13g2_dfrbp_2) {
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.002;
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.002;
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.003;
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (sg13g2_sdfbbp_1) {
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.002;
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.002;
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (SCD) {
      direction : "input";
      nextstate_type : "scan_in";
      capacitance : 0.002;
    }
    pin (SCE) {
      direction : "input";
      nextstate_type : "scan_enable";
      capacitance : 0.003;
    }
    pin (SET_B) {
      direction : "input";
      capacitance : 0.003;
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clear_preset_var1 : "H";
      clear_preset_var2 : "L";
      clocked_on : "CLK";
      next_state : "(SCE*SCD)+(!SCE*D)";
      preset : "!SET_B";
    }
  }
}
