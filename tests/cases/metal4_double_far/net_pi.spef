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

*R_NET victim 51.3648
*DRIVER victim_driver:Q
*CELL sg13g2_dlhq_1
*C2_R1_C1 26.536148 945.540748 32.1388219
*LOADS
*RC victim_receiver_1:SCE 0.00775192
*RC victim_receiver_2:SCE 0.00805302
*END

*R_NET aggressor 35.7764
*DRIVER aggressor_driver:Q
*CELL sg13g2_dfrbp_2
*C2_R1_C1 23.82927 6389.23289 14.4753139
*LOADS
*RC aggressor_receiver:D 0.00215597
*END
