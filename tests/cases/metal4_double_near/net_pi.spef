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

*R_NET victim 61.662
*DRIVER victim_driver:Q
*CELL sg13g2_sdfbbp_1
*C2_R1_C1 33.7015882 2153.95202 31.2740001
*LOADS
*RC victim_receiver_1:CLK 0.00715783
*END

*R_NET aggressor 43.9751
*DRIVER aggressor_driver:Q
*CELL sg13g2_dfrbp_1
*C2_R1_C1 26.5707495 5185.92327 19.2308068
*LOADS
*RC aggressor_receiver:D 0.00309106
*END
