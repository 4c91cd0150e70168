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

*D_NET victim 42.4259025
*CONN
*I victim_driver:Q O *D sg13g2_dfrbp_2
*I victim_receiver_1:CLK I *D sg13g2_dfrbp_2
*I victim_receiver_2:GATE_N I *D sg13g2_dllrq_1
*I victim_receiver_3:SCE I *D sg13g2_sdfbbp_1
*CAP
1 victim_driver:Q 21.8014321
2 victim:1 20.6244704
*RES
1 victim_driver:Q victim:1 2962.37152
2 victim_driver:Q victim_receiver_1:CLK 957.536509
3 victim_driver:Q victim_receiver_2:GATE_N 1169.40753
4 victim_driver:Q victim_receiver_3:SCE 973.144053
*END

*D_NET aggressor 38.3981425
*CONN
*I aggressor_driver:Q O *D sg13g2_dllrq_1
*I aggressor_receiver:D I *D sg13g2_dfrbp_2
*CAP
1 aggressor_driver:Q 22.3892319
2 aggressor:1 16.0089106
*RES
1 aggressor_driver:Q aggressor:1 2554.87502
2 aggressor_driver:Q aggressor_receiver:D 1316.9502
*END
