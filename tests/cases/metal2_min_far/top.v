// metal2_min_far. Written by `wisket nets` from case.toml; do not edit.
module top (clk, aggressor_clk, victim_driver_d, victim_driver_reset_b, victim_receiver_1_reset_b, victim_receiver_3_d, aggressor_driver_d, aggressor_driver_reset_b, aggressor_receiver_reset_b);
  input clk;
  input aggressor_clk;
  input victim_driver_d;
  input victim_driver_reset_b;
  input victim_receiver_1_reset_b;
  input victim_receiver_3_d;
  input aggressor_driver_d;
  input aggressor_driver_reset_b;
  input aggressor_receiver_reset_b;
  wire victim;
  wire aggressor;
  sg13g2_dfrbp_1 victim_driver (.Q(victim), .Q_N(), .CLK(clk), .D(victim_driver_d), .RESET_B(victim_driver_reset_b));
  sg13g2_dllrq_1 victim_receiver_1 (.Q(), .D(victim), .GATE_N(clk), .RESET_B(victim_receiver_1_reset_b));
  sg13g2_dlhq_1 victim_receiver_2 (.Q(), .D(victim), .GATE(clk));
  sg13g2_dlhq_1 victim_receiver_3 (.Q(), .D(victim_receiver_3_d), .GATE(victim));
  sg13g2_dfrbp_2 aggressor_driver (.Q(aggressor), .Q_N(), .CLK(aggressor_clk), .D(aggressor_driver_d), .RESET_B(aggressor_driver_reset_b));
  sg13g2_dllrq_1 aggressor_receiver (.Q(), .D(aggressor), .GATE_N(clk), .RESET_B(aggressor_receiver_reset_b));
endmodule
