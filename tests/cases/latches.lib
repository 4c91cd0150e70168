/* Two latch cells for the mapping tests, written as plain text with round pin capacitances and no timing. */
library (wisket_latches) {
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
  cell (sg13g2_dlhq_1) {
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (GATE) {
      direction : "input";
      capacitance : 0.002;
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
  cell (sg13g2_dllrq_1) {
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (GATE_N) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.003;
    }
    latch (IQ,IQN) {
      clear : "!RESET_B";
      data_in : "D";
      enable : "!GATE_N";
    }
  }
}
