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

*R_NET victim 55.9616
*DRIVER victim_driver:Q
*CELL sg13g2_sdfbbp_1
*C2_R1_C1 38.5092391 2322.47257 23.6700118
*LOADS
*RC victim_receiver_1:CLK 0.00320961
*RC victim_receiver_2:GATE 0.00593961
*END

*R_NET aggressor 36.9213
*DRIVER aggressor_driver:Q
*CELL sg13g2_dfrbp_1
*C2_R1_C1 27.3591852 7748.0742 12.0903157
*LOADS
*RC aggressor_receiver:D 0.00230877
*END
