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

*R_NET victim 134.129
*DRIVER victim_driver:Q
*CELL sg13g2_dllrq_1
*C2_R1_C1 29.4616606 1112.17961 107.583077
*LOADS
*RC victim_receiver_1:GATE_N 0.0157036
*END

*R_NET aggressor 134.129
*DRIVER aggressor_driver:Q
*CELL sg13g2_dfrbp_2
*C2_R1_C1 31.9796093 2116.70549 104.827858
*LOADS
*RC aggressor_receiver:D 0.0156503
*END
