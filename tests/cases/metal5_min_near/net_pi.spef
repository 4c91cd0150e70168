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

*R_NET victim 37.9147
*DRIVER victim_driver:Q
*CELL sg13g2_dlhq_1
*C2_R1_C1 17.1606044 2166.62805 23.4326219
*LOADS
*RC victim_receiver_1:D 0.00164166
*END

*R_NET aggressor 31.137
*DRIVER aggressor_driver:Q
*CELL sg13g2_dfrbp_1
*C2_R1_C1 14.6281282 3233.21392 19.0370741
*LOADS
*RC aggressor_receiver:D 0.000955506
*END
