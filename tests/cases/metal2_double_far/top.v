// metal2_double_far. Written by `wisket nets` from case.toml; do not edit.
module top (clk, aggressor_clk, victim_driver_d, victim_driver_reset_b, victim_receiver_1_d, victim_receiver_1_reset_b, victim_receiver_1_scd, victim_receiver_1_set_b, aggressor_driver_d, aggressor_receiver_reset_b);
  input clk;
  input aggressor_clk;
  input victim_driver_d;
  input victim_driver_reset_b;
  input victim_receiver_1_d;
  input victim_receiver_1_reset_b;
  input victim_receiver_1_scd;
  input victim_receiver_1_set_b;
  input aggressor_driver_d;
  input aggressor_receiver_reset_b;
  wire victim;
  wire aggressor;
  sg13g2_dllrq_1 victim_driver (.Q(victim), .D(victim_driver_d), .GATE_N(clk), .RESET_B(victim_driver_reset_b));
  sg13g2_sdfbbp_1 victim_receiver_1 (.Q(), .Q_N(), .CLK(clk), .D(victim_receiver_1_d), .RESET_B(victim_receiver_1_reset_b), .SCD(victim_receiver_1_scd), .SCE(victim), .SET_B(victim_receiver_1_set_b));
  sg13g2_dlhq_1 aggressor_driver (.Q(aggressor), .D(aggressor_driver_d), .GATE(aggressor_clk));
  sg13g2_dllrq_1 aggressor_receiver (.Q(), .D(aggressor), .GATE_N(clk), .RESET_B(aggressor_receiver_reset_b));
endmodule
