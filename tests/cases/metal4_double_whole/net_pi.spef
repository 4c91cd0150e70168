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

*R_NET victim 70.0785
*DRIVER victim_driver:Q
*CELL sg13g2_sdfbbp_1
*C2_R1_C1 34.1435233 2510.22252 43.2721278
*LOADS
*RC victim_receiver_1:CLK 0.00372928
*RC victim_receiver_2:SCE 0.00771739
*END

*R_NET aggressor 67.0807
*DRIVER aggressor_driver:Q
*CELL sg13g2_sdfbbp_1
*C2_R1_C1 30.9034241 3168.42182 38.2297269
*LOADS
*RC aggressor_receiver:D 0.00704737
*END
