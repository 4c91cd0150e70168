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

*D_NET victim 55.9616109
*CONN
*I victim_driver:Q O *D sg13g2_sdfbbp_1
*I victim_receiver_1:CLK I *D sg13g2_dfrbp_1
*I victim_receiver_2:GATE I *D sg13g2_dlhq_1
*CAP
1 victim_driver:Q 33.251841
2 victim:1 22.7097699
*RES
1 victim_driver:Q victim:1 2468.96066
2 victim_driver:Q victim_receiver_1:CLK 968.630174
3 victim_driver:Q victim_receiver_2:GATE 2045.26556
*END

*D_NET aggressor 36.9212909
*CONN
*I aggressor_driver:Q O *D sg13g2_dfrbp_1
*I aggressor_receiver:D I *D sg13g2_dllrq_1
*CAP
1 aggressor_driver:Q 24.9537555
2 aggressor:1 11.9675354
*RES
1 aggressor_driver:Q aggressor:1 7867.11624
2 aggressor_driver:Q aggressor_receiver:D 913.205034
*END
