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

*R_NET victim 109.688
*DRIVER victim_driver:Q
*CELL sg13g2_dfrbp_2
*C2_R1_C1 39.2423549 2010.66636 74.9509096
*LOADS
*RC victim_receiver_1:D 0.0178366
*RC victim_receiver_2:D 0.0222338
*END

*R_NET aggressor 88.1043
*DRIVER aggressor_driver:Q
*CELL sg13g2_sdfbbp_1
*C2_R1_C1 32.4876659 1809.48973 57.9618526
*LOADS
*RC aggressor_receiver:D 0.00683897
*END
