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

*D_NET victim 61.6620282
*CONN
*I victim_driver:Q O *D sg13g2_sdfbbp_1
*I victim_receiver_1:CLK I *D sg13g2_dfrbp_1
*CAP
1 victim_driver:Q 31.05163
2 victim:1 30.6103983
*RES
1 victim_driver:Q victim:1 2223.04257
2 victim_driver:Q victim_receiver_1:CLK 2160.16179
*END

*D_NET aggressor 43.9751262
*CONN
*I aggressor_driver:Q O *D sg13g2_dfrbp_1
*I aggressor_receiver:D I *D sg13g2_dfrbp_2
*CAP
1 aggressor_driver:Q 24.8556266
2 aggressor:1 19.1194996
*RES
1 aggressor_driver:Q aggressor:1 5231.03647
2 aggressor_driver:Q aggressor_receiver:D 1692.40338
*END
