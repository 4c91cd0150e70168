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

*D_NET victim 70.078481
*CONN
*I victim_driver:Q O *D sg13g2_sdfbbp_1
*I victim_receiver_1:CLK I *D sg13g2_sdfbbp_1
*I victim_receiver_2:SCE I *D sg13g2_sdfbbp_1
*CAP
1 victim_driver:Q 27.5527107
2 victim:1 42.5257703
*RES
1 victim_driver:Q victim:1 2575.91732
2 victim_driver:Q victim_receiver_1:CLK 1012.81335
3 victim_driver:Q victim_receiver_2:SCE 2111.42083
*END

*D_NET aggressor 67.080701
*CONN
*I aggressor_driver:Q O *D sg13g2_sdfbbp_1
*I aggressor_receiver:D I *D sg13g2_dfrbp_1
*CAP
1 aggressor_driver:Q 29.0825238
2 aggressor:1 37.9981773
*RES
1 aggressor_driver:Q aggressor:1 3197.13648
2 aggressor_driver:Q aggressor_receiver:D 3433.64004
*END
