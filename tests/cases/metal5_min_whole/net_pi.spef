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

*D_NET victim 56.1841726
*CONN
*I victim_driver:Q O *D sg13g2_dlhq_1
*I victim_receiver_1:D I *D sg13g2_sdfbbp_1
*I victim_receiver_2:SCE I *D sg13g2_sdfbbp_1
*CAP
1 victim_driver:Q 14.4710068
2 victim:1 41.7131658
*RES
1 victim_driver:Q victim:1 2107.51434
2 victim_driver:Q victim_receiver_1:D 1123.30409
3 victim_driver:Q victim_receiver_2:SCE 844.367113
*END

*D_NET aggressor 54.4897366
*CONN
*I aggressor_driver:Q O *D sg13g2_dllrq_1
*I aggressor_receiver:D I *D sg13g2_sdfbbp_1
*CAP
1 aggressor_driver:Q 16.4229188
2 aggressor:1 38.0668178
*RES
1 aggressor_driver:Q aggressor:1 2519.26794
2 aggressor_driver:Q aggressor_receiver:D 1165.84216
*END
