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

*R_NET victim 99.9697
*DRIVER victim_driver:Q
*CELL sg13g2_dfrbp_1
*C2_R1_C1 39.2608814 978.404976 68.8196014
*LOADS
*RC victim_receiver_1:D 0.0119552
*RC victim_receiver_2:D 0.015123
*RC victim_receiver_3:GATE 0.0169309
*END

*R_NET aggressor 74.7047
*DRIVER aggressor_driver:Q
*CELL sg13g2_dfrbp_2
*C2_R1_C1 37.3689838 4375.27402 39.863889
*LOADS
*RC aggressor_receiver:D 0.00482555
*END
