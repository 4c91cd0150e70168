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

*R_NET victim 75.5006
*DRIVER victim_driver:Q
*CELL sg13g2_dfrbp_1
*C2_R1_C1 41.1213931 2189.22658 37.6928153
*LOADS
*RC victim_receiver_1:CLK 0.0157516
*END

*R_NET aggressor 51.0871
*DRIVER aggressor_driver:Q
*CELL sg13g2_sdfbbp_1
*C2_R1_C1 33.0777024 6157.02115 20.537606
*LOADS
*RC aggressor_receiver:D 0.00463184
*END
