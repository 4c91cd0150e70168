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

*R_NET victim 34.4627
*DRIVER victim_driver:Q
*CELL sg13g2_dlhq_1
*C2_R1_C1 17.640443 2303.65832 19.7379731
*LOADS
*RC victim_receiver_1:GATE_N 0.00138132
*END

*R_NET aggressor 27.6269
*DRIVER aggressor_driver:Q
*CELL sg13g2_dfrbp_1
*C2_R1_C1 14.6849705 3616.26044 15.6203816
*LOADS
*RC aggressor_receiver:D 0.000761927
*END
