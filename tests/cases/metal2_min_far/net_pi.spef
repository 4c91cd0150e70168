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

*D_NET victim 99.9697028
*CONN
*I victim_driver:Q O *D sg13g2_dfrbp_1
*I victim_receiver_1:D I *D sg13g2_dllrq_1
*I victim_receiver_2:D I *D sg13g2_dlhq_1
*I victim_receiver_3:GATE I *D sg13g2_dlhq_1
*CAP
1 victim_driver:Q 34.2851503
2 victim:1 65.6845525
*RES
1 victim_driver:Q victim:1 1046.23968
2 victim_driver:Q victim_receiver_1:D 4728.73663
3 victim_driver:Q victim_receiver_2:D 5646.09375
4 victim_driver:Q victim_receiver_3:GATE 5830.03715
*END

*D_NET aggressor 74.7046628
*CONN
*I aggressor_driver:Q O *D sg13g2_dfrbp_2
*I aggressor_receiver:D I *D sg13g2_dllrq_1
*CAP
1 aggressor_driver:Q 34.9786183
2 aggressor:1 39.7260445
*RES
1 aggressor_driver:Q aggressor:1 4397.95951
2 aggressor_driver:Q aggressor_receiver:D 1908.68065
*END
