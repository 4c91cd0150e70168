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

*D_NET victim 51.3648299
*CONN
*I victim_driver:Q O *D sg13g2_dlhq_1
*I victim_receiver_1:SCE I *D sg13g2_sdfbbp_1
*I victim_receiver_2:SCE I *D sg13g2_sdfbbp_1
*CAP
1 victim_driver:Q 22.4709379
2 victim:1 28.8938919
*RES
1 victim_driver:Q victim:1 1100.64904
2 victim_driver:Q victim_receiver_1:SCE 2120.86663
3 victim_driver:Q victim_receiver_2:SCE 2203.24694
*END

*D_NET aggressor 35.7763739
*CONN
*I aggressor_driver:Q O *D sg13g2_dfrbp_2
*I aggressor_receiver:D I *D sg13g2_dllrq_1
*CAP
1 aggressor_driver:Q 21.4173289
2 aggressor:1 14.359045
*RES
1 aggressor_driver:Q aggressor:1 6466.68576
2 aggressor_driver:Q aggressor_receiver:D 852.765995
*END
