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

*D_NET victim 109.688345
*CONN
*I victim_driver:Q O *D sg13g2_dfrbp_2
*I victim_receiver_1:D I *D sg13g2_dlhq_1
*I victim_receiver_2:D I *D sg13g2_dfrbp_2
*CAP
1 victim_driver:Q 35.8296581
2 victim:1 73.8586864
*RES
1 victim_driver:Q victim:1 2054.37161
2 victim_driver:Q victim_receiver_1:D 6659.18365
3 victim_driver:Q victim_receiver_2:D 12173.3607
*END

*D_NET aggressor 88.1043285
*CONN
*I aggressor_driver:Q O *D sg13g2_sdfbbp_1
*I aggressor_receiver:D I *D sg13g2_sdfbbp_1
*CAP
1 aggressor_driver:Q 30.437996
2 aggressor:1 57.6663325
*RES
1 aggressor_driver:Q aggressor:1 1823.2602
2 aggressor_driver:Q aggressor_receiver:D 2916.16885
*END
