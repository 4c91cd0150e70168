*SPEF "IEEE 1481-1998"
*DESIGN "top"
*DATE "none"
*VENDOR "wisket"
*PROGRAM "wisket nets"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*R_NET victim 91.8734
*DRIVER victim_driver:Q
*CELL sg13g2_sdfbbp_1
*C2_R1_C1 41.1124757 1957.71865 60.2745429
*LOADS
*RC victim_receiver_1:CLK 0.0127875
*RC victim_receiver_2:GATE_N 0.0140966
*RC victim_receiver_3:GATE_N 0.0158699
*END

*R_NET aggressor 71.0405
*DRIVER aggressor_driver:Q
*CELL sg13g2_dlhq_1
*C2_R1_C1 33.8180519 4149.0777 39.5676407
*LOADS
*RC aggressor_receiver:D 0.00449841
*END
