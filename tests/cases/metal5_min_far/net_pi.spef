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

*R_NET victim 137.785
*DRIVER victim_driver:Q
*CELL sg13g2_sdfbbp_1
*C2_R1_C1 48.3351964 1964.09676 97.3102987
*LOADS
*RC victim_receiver_1:D 0.0147302
*RC victim_receiver_2:GATE 0.0320391
*RC victim_receiver_3:GATE 0.0354092
*END

*R_NET aggressor 108.979
*DRIVER aggressor_driver:Q
*CELL sg13g2_dfrbp_1
*C2_R1_C1 42.6423359 3604.80142 68.6823273
*LOADS
*RC aggressor_receiver:D 0.0105031
*END
