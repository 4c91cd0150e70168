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

*R_NET victim 35.2778
*DRIVER victim_driver:Q
*CELL sg13g2_dfrbp_2
*C2_R1_C1 24.4825884 2242.91554 18.1053301
*LOADS
*RC victim_receiver_1:SCE 0.0037499
*RC victim_receiver_2:SCE 0.00408865
*END

*R_NET aggressor 24.8288
*DRIVER aggressor_driver:Q
*CELL sg13g2_sdfbbp_1
*C2_R1_C1 17.2069138 3330.58843 10.3003326
*LOADS
*RC aggressor_receiver:D 0.00109574
*END
