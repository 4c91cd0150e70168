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

*D_NET victim 35.2777785
*CONN
*I victim_driver:Q O *D sg13g2_dfrbp_2
*I victim_receiver_1:SCE I *D sg13g2_sdfbbp_1
*I victim_receiver_2:SCE I *D sg13g2_sdfbbp_1
*CAP
1 victim_driver:Q 18.4927607
2 victim:1 16.7850178
*RES
1 victim_driver:Q victim:1 2507.95732
2 victim_driver:Q victim_receiver_1:SCE 1025.94576
3 victim_driver:Q victim_receiver_2:SCE 1118.62479
*END

*D_NET aggressor 24.8287565
*CONN
*I aggressor_driver:Q O *D sg13g2_sdfbbp_1
*I aggressor_receiver:D I *D sg13g2_dlhq_1
*CAP
1 aggressor_driver:Q 14.6961277
2 aggressor:1 10.1326288
*RES
1 aggressor_driver:Q aggressor:1 3413.16303
2 aggressor_driver:Q aggressor_receiver:D 409.089537
*END
