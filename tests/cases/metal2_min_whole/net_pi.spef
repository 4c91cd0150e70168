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

*R_NET victim 61.5945
*DRIVER victim_driver:Q
*CELL sg13g2_dllrq_1
*C2_R1_C1 23.600041 1127.73901 43.8260092
*LOADS
*RC victim_receiver_1:GATE_N 0.00149307
*RC victim_receiver_2:GATE_N 0.00328968
*END

*R_NET aggressor 59.7637
*DRIVER aggressor_driver:Q
*CELL sg13g2_dfrbp_2
*C2_R1_C1 22.6751201 2627.05336 39.4338002
*LOADS
*RC aggressor_receiver:D 0.00311958
*END
