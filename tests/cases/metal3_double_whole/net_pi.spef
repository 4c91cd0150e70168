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

*D_NET victim 62.6668407
*CONN
*I victim_driver:Q O *D sg13g2_dllrq_1
*I victim_receiver_1:GATE I *D sg13g2_dlhq_1
*CAP
1 victim_driver:Q 25.6468753
2 victim:1 37.0199654
*RES
1 victim_driver:Q victim:1 1475.0608
2 victim_driver:Q victim_receiver_1:GATE 2386.18429
*END

*D_NET aggressor 62.6668407
*CONN
*I aggressor_driver:Q O *D sg13g2_dfrbp_2
*I aggressor_receiver:D I *D sg13g2_dlhq_1
*CAP
1 aggressor_driver:Q 27.6834133
2 aggressor:1 34.9834274
*RES
1 aggressor_driver:Q aggressor:1 2953.13434
2 aggressor_driver:Q aggressor_receiver:D 2570.10878
*END
