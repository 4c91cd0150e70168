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

*R_NET victim 73.4873
*DRIVER victim_driver:Q
*CELL sg13g2_dfrbp_1
*C2_R1_C1 41.1220237 2132.80248 34.7104641
*LOADS
*RC victim_receiver_1:D 0.0104706
*END

*R_NET aggressor 49.7248
*DRIVER aggressor_driver:Q
*CELL sg13g2_sdfbbp_1
*C2_R1_C1 32.5937339 6056.10336 19.1834918
*LOADS
*RC aggressor_receiver:D 0.00432252
*END
