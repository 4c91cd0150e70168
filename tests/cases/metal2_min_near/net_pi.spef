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

*R_NET victim 66.1071
*DRIVER victim_driver:Q
*CELL sg13g2_dfrbp_2
*C2_R1_C1 33.3707377 995.147198 39.2955298
*LOADS
*RC victim_receiver_1:GATE 0.00271869
*RC victim_receiver_2:SCE 0.0043863
*END

*R_NET aggressor 48.8976
*DRIVER aggressor_driver:Q
*CELL sg13g2_dfrbp_2
*C2_R1_C1 26.500081 2251.76908 25.0760065
*LOADS
*RC aggressor_receiver:D 0.00214848
*END
