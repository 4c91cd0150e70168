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

*R_NET victim 79.7912
*DRIVER victim_driver:Q
*CELL sg13g2_dfrbp_1
*C2_R1_C1 34.2647114 918.735646 54.2387376
*LOADS
*RC victim_receiver_1:GATE 0.00600617
*RC victim_receiver_2:GATE 0.00662969
*RC victim_receiver_3:GATE 0.00713875
*END

*R_NET aggressor 61.8045
*DRIVER aggressor_driver:Q
*CELL sg13g2_dfrbp_2
*C2_R1_C1 30.2193114 3974.16948 34.2637076
*LOADS
*RC aggressor_receiver:D 0.00347225
*END
