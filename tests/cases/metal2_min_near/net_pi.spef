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

*D_NET victim 66.1071175
*CONN
*I victim_driver:Q O *D sg13g2_dfrbp_2
*I victim_receiver_1:GATE I *D sg13g2_dlhq_1
*I victim_receiver_2:SCE I *D sg13g2_sdfbbp_1
*CAP
1 victim_driver:Q 27.967566
2 victim:1 38.1395514
*RES
1 victim_driver:Q victim:1 1039.93629
2 victim_driver:Q victim_receiver_1:GATE 936.163294
3 victim_driver:Q victim_receiver_2:SCE 1200.05964
*END

*D_NET aggressor 48.8975975
*CONN
*I aggressor_driver:Q O *D sg13g2_dfrbp_2
*I aggressor_receiver:D I *D sg13g2_dlhq_1
*CAP
1 aggressor_driver:Q 24.0211604
2 aggressor:1 24.8764371
*RES
1 aggressor_driver:Q aggressor:1 2278.74412
2 aggressor_driver:Q aggressor_receiver:D 802.124058
*END
