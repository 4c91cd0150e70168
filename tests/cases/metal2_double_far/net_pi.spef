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

*D_NET victim 98.3081378
*CONN
*I victim_driver:Q O *D sg13g2_dllrq_1
*I victim_receiver_1:SCE I *D sg13g2_sdfbbp_1
*CAP
1 victim_driver:Q 50.007632
2 victim:1 48.3005058
*RES
1 victim_driver:Q victim:1 2210.64459
2 victim_driver:Q victim_receiver_1:SCE 6545.3324
*END

*D_NET aggressor 65.7198978
*CONN
*I aggressor_driver:Q O *D sg13g2_dlhq_1
*I aggressor_receiver:D I *D sg13g2_dllrq_1
*CAP
1 aggressor_driver:Q 40.4439605
2 aggressor:1 25.2759374
*RES
1 aggressor_driver:Q aggressor:1 6561.24991
2 aggressor_driver:Q aggressor_receiver:D 2740.67483
*END
