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

*R_NET victim 62.6668
*DRIVER victim_driver:Q
*CELL sg13g2_dllrq_1
*C2_R1_C1 27.8578654 1435.4911 37.7130553
*LOADS
*RC victim_receiver_1:GATE 0.00692967
*END

*R_NET aggressor 62.6668
*DRIVER aggressor_driver:Q
*CELL sg13g2_dfrbp_2
*C2_R1_C1 30.016046 2910.37049 35.3292847
*LOADS
*RC aggressor_receiver:D 0.00688401
*END
