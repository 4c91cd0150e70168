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

*D_NET victim 44.2074091
*CONN
*I victim_driver:Q O *D sg13g2_dllrq_1
*I victim_receiver_1:CLK I *D sg13g2_sdfbbp_1
*I victim_receiver_2:CLK I *D sg13g2_sdfbbp_1
*I victim_receiver_3:GATE_N I *D sg13g2_dllrq_1
*CAP
1 victim_driver:Q 19.4304024
2 victim:1 24.7770067
*RES
1 victim_driver:Q victim:1 2584.82343
2 victim_driver:Q victim_receiver_1:CLK 353.911633
3 victim_driver:Q victim_receiver_2:CLK 476.032528
4 victim_driver:Q victim_receiver_3:GATE_N 1009.77412
*END

*D_NET aggressor 39.1241011
*CONN
*I aggressor_driver:Q O *D sg13g2_sdfbbp_1
*I aggressor_receiver:D I *D sg13g2_sdfbbp_1
*CAP
1 aggressor_driver:Q 20.2753566
2 aggressor:1 18.8487446
*RES
1 aggressor_driver:Q aggressor:1 4405.80352
2 aggressor_driver:Q aggressor_receiver:D 1068.65044
*END
