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

*R_NET victim 56.1842
*DRIVER victim_driver:Q
*CELL sg13g2_dlhq_1
*C2_R1_C1 20.0798102 2078.35633 42.1046224
*LOADS
*RC victim_receiver_1:D 0.00263436
*RC victim_receiver_2:SCE 0.00308622
*END

*R_NET aggressor 54.4897
*DRIVER aggressor_driver:Q
*CELL sg13g2_dllrq_1
*C2_R1_C1 18.6361815 2506.29074 38.198745
*LOADS
*RC aggressor_receiver:D 0.00273412
*END
