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

*R_NET victim 70.0369
*DRIVER victim_driver:Q
*CELL sg13g2_dfrbp_1
*C2_R1_C1 27.8244174 2086.98335 52.0969155
*LOADS
*RC victim_receiver_1:SCE 0.00399974
*RC victim_receiver_2:CLK 0.00440917
*RC victim_receiver_3:GATE_N 0.00486626
*END

*R_NET aggressor 68.4094
*DRIVER aggressor_driver:Q
*CELL sg13g2_dfrbp_1
*C2_R1_C1 25.0687988 2739.34462 45.167004
*LOADS
*RC aggressor_receiver:D 0.00412196
*END
