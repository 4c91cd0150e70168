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

*D_NET victim 75.5006484
*CONN
*I victim_driver:Q O *D sg13g2_dfrbp_1
*I victim_receiver_1:CLK I *D sg13g2_dfrbp_1
*CAP
1 victim_driver:Q 38.9451551
2 victim:1 36.5554933
*RES
1 victim_driver:Q victim:1 2288.51052
2 victim_driver:Q victim_receiver_1:CLK 4753.69377
*END

*D_NET aggressor 51.0870984
*CONN
*I aggressor_driver:Q O *D sg13g2_sdfbbp_1
*I aggressor_receiver:D I *D sg13g2_dllrq_1
*CAP
1 aggressor_driver:Q 30.7309276
2 aggressor:1 20.3561708
*RES
1 aggressor_driver:Q aggressor:1 6239.00559
2 aggressor_driver:Q aggressor_receiver:D 1832.06311
*END
