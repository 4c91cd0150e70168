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

*D_NET victim 137.784885
*CONN
*I victim_driver:Q O *D sg13g2_sdfbbp_1
*I victim_receiver_1:D I *D sg13g2_dfrbp_1
*I victim_receiver_2:GATE I *D sg13g2_dlhq_1
*I victim_receiver_3:GATE I *D sg13g2_dlhq_1
*CAP
1 victim_driver:Q 42.6370816
2 victim:1 95.1478035
*RES
1 victim_driver:Q victim:1 2029.41455
2 victim_driver:Q victim_receiver_1:D 7176.90341
3 victim_driver:Q victim_receiver_2:GATE 11032.4312
4 victim_driver:Q victim_receiver_3:GATE 12192.9052
*END

*D_NET aggressor 108.979473
*CONN
*I aggressor_driver:Q O *D sg13g2_dfrbp_1
*I aggressor_receiver:D I *D sg13g2_sdfbbp_1
*CAP
1 aggressor_driver:Q 40.4917684
2 aggressor:1 68.4877047
*RES
1 aggressor_driver:Q aggressor:1 3620.06684
2 aggressor_driver:Q aggressor_receiver:D 4478.56866
*END
