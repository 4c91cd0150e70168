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

*D_NET victim 37.9147363
*CONN
*I victim_driver:Q O *D sg13g2_dlhq_1
*I victim_receiver_1:D I *D sg13g2_dlhq_1
*CAP
1 victim_driver:Q 14.6522343
2 victim:1 23.262502
*RES
1 victim_driver:Q victim:1 2190.30754
2 victim_driver:Q victim_receiver_1:D 612.905953
*END

*D_NET aggressor 31.1369923
*CONN
*I aggressor_driver:Q O *D sg13g2_dfrbp_1
*I aggressor_receiver:D I *D sg13g2_dllrq_1
*CAP
1 aggressor_driver:Q 12.1777255
2 aggressor:1 18.9592668
*RES
1 aggressor_driver:Q aggressor:1 3253.08554
2 aggressor_driver:Q aggressor_receiver:D 377.937784
*END
