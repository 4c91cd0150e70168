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

*D_NET victim 134.128978
*CONN
*I victim_driver:Q O *D sg13g2_dllrq_1
*I victim_receiver_1:GATE_N I *D sg13g2_dllrq_1
*CAP
1 victim_driver:Q 27.2600008
2 victim:1 106.868977
*RES
1 victim_driver:Q victim:1 1123.08338
2 victim_driver:Q victim_receiver_1:GATE_N 5385.7546
*END

*D_NET aggressor 134.128978
*CONN
*I aggressor_driver:Q O *D sg13g2_dfrbp_2
*I aggressor_receiver:D I *D sg13g2_dlhq_1
*CAP
1 aggressor_driver:Q 29.6653388
2 aggressor:1 104.463639
*RES
1 aggressor_driver:Q aggressor:1 2127.64995
2 aggressor_driver:Q aggressor_receiver:D 5842.96542
*END
