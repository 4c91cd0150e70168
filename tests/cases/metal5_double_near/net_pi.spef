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

*R_NET victim 78.0815
*DRIVER victim_driver:Q
*CELL sg13g2_dlhq_1
*C2_R1_C1 42.849914 1916.81125 43.4926569
*LOADS
*RC victim_receiver_1:GATE 0.00927192
*RC victim_receiver_2:D 0.0105475
*RC victim_receiver_3:D 0.0116952
*END

*R_NET aggressor 54.9242
*DRIVER aggressor_driver:Q
*CELL sg13g2_dllrq_1
*C2_R1_C1 33.2563269 5633.10222 23.7203419
*LOADS
*RC aggressor_receiver:D 0.00474004
*END
