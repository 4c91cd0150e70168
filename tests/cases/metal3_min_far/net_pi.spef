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

*D_NET victim 91.8733986
*CONN
*I victim_driver:Q O *D sg13g2_sdfbbp_1
*I victim_receiver_1:CLK I *D sg13g2_sdfbbp_1
*I victim_receiver_2:GATE_N I *D sg13g2_dllrq_1
*I victim_receiver_3:GATE_N I *D sg13g2_dllrq_1
*CAP
1 victim_driver:Q 33.7235436
2 victim:1 58.149855
*RES
1 victim_driver:Q victim:1 2063.63057
2 victim_driver:Q victim_receiver_1:CLK 3472.87469
3 victim_driver:Q victim_receiver_2:GATE_N 4834.62349
4 victim_driver:Q victim_receiver_3:GATE_N 5442.81406
*END

*D_NET aggressor 71.0405026
*CONN
*I aggressor_driver:Q O *D sg13g2_dlhq_1
*I aggressor_receiver:D I *D sg13g2_sdfbbp_1
*CAP
1 aggressor_driver:Q 31.5995238
2 aggressor:1 39.4409787
*RES
1 aggressor_driver:Q aggressor:1 4168.98769
2 aggressor_driver:Q aggressor_receiver:D 1918.14498
*END
