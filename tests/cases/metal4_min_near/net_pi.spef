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

*D_NET victim 79.7912089
*CONN
*I victim_driver:Q O *D sg13g2_dfrbp_1
*I victim_receiver_1:GATE I *D sg13g2_dlhq_1
*I victim_receiver_2:GATE I *D sg13g2_dlhq_1
*I victim_receiver_3:GATE I *D sg13g2_dlhq_1
*CAP
1 victim_driver:Q 27.6856861
2 victim:1 52.1055229
*RES
1 victim_driver:Q victim:1 974.350252
2 victim_driver:Q victim_receiver_1:GATE 2068.18254
3 victim_driver:Q victim_receiver_2:GATE 2282.88935
4 victim_driver:Q victim_receiver_3:GATE 2458.18046
*END

*D_NET aggressor 61.8045289
*CONN
*I aggressor_driver:Q O *D sg13g2_dfrbp_2
*I aggressor_receiver:D I *D sg13g2_dlhq_1
*CAP
1 aggressor_driver:Q 27.6755504
2 aggressor:1 34.1289786
*RES
1 aggressor_driver:Q aggressor:1 3997.62398
2 aggressor_driver:Q aggressor_receiver:D 1296.34608
*END
