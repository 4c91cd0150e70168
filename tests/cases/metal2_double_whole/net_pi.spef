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

*R_NET victim 42.4259
*DRIVER victim_driver:Q
*CELL sg13g2_dfrbp_2
*C2_R1_C1 30.8203814 2735.81018 21.7594711
*LOADS
*RC victim_receiver_1:CLK 0.00343097
*RC victim_receiver_2:GATE_N 0.00340971
*RC victim_receiver_3:SCE 0.00355691
*END

*R_NET aggressor 38.3981
*DRIVER aggressor_driver:Q
*CELL sg13g2_dllrq_1
*C2_R1_C1 24.0065208 2506.10907 16.2180517
*LOADS
*RC aggressor_receiver:D 0.00240532
*END
