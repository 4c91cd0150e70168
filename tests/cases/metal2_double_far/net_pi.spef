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

*R_NET victim 98.3081
*DRIVER victim_driver:Q
*CELL sg13g2_dllrq_1
*C2_R1_C1 52.1999806 2117.90754 49.7632272
*LOADS
*RC victim_receiver_1:SCE 0.0239236
*END

*R_NET aggressor 65.7199
*DRIVER aggressor_driver:Q
*CELL sg13g2_dlhq_1
*C2_R1_C1 42.7649172 6481.93533 25.4831906
*LOADS
*RC aggressor_receiver:D 0.006929
*END
