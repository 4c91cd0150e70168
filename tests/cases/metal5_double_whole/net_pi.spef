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

*R_NET victim 44.2074
*DRIVER victim_driver:Q
*CELL sg13g2_dllrq_1
*C2_R1_C1 29.0977143 2492.35822 25.3896549
*LOADS
*RC victim_receiver_1:CLK 0.00130314
*RC victim_receiver_2:CLK 0.0017528
*RC victim_receiver_3:GATE_N 0.00294426
*END

*R_NET aggressor 39.1241
*DRIVER aggressor_driver:Q
*CELL sg13g2_sdfbbp_1
*C2_R1_C1 22.4808812 4357.53091 18.98841
*LOADS
*RC aggressor_receiver:D 0.00250619
*END
