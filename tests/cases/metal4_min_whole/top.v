// metal4_min_whole. Written by `wisket nets` from case.toml; do not edit.
module top (clk, aggressor_clk, victim_driver_d, victim_driver_reset_b, victim_receiver_1_d, victim_receiver_1_reset_b, aggressor_driver_d, aggressor_driver_reset_b);
  input clk;
  input aggressor_clk;
  input victim_driver_d;
  input victim_driver_reset_b;
  input victim_receiver_1_d;
  input victim_receiver_1_reset_b;
  input aggressor_driver_d;
  input aggressor_driver_reset_b;
  wire victim;
  wire aggressor;
  sg13g2_dllrq_1 victim_driver (.Q(victim), .D(victim_driver_d), .GATE_N(clk), .RESET_B(victim_driver_reset_b));
  sg13g2_dllrq_1 victim_receiver_1 (.Q(), .D(victim_receiver_1_d), .GATE_N(victim), .RESET_B(victim_receiver_1_reset_b));
  sg13g2_dfrbp_2 aggressor_driver (.Q(aggressor), .Q_N(), .CLK(aggressor_clk), .D(aggressor_driver_d), .RESET_B(aggressor_driver_reset_b));
  sg13g2_dlhq_1 aggressor_receiver (.Q(), .D(aggressor), .GATE(clk));
endmodule
