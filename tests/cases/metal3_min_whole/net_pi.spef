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

*D_NET victim 70.0369428
*CONN
*I victim_driver:Q O *D sg13g2_dfrbp_1
*I victim_receiver_1:SCE I *D sg13g2_sdfbbp_1
*I victim_receiver_2:CLK I *D sg13g2_dfrbp_1
*I victim_receiver_3:GATE_N I *D sg13g2_dllrq_1
*CAP
1 victim_driver:Q 18.71965
2 victim:1 51.3172929
*RES
1 victim_driver:Q victim:1 2134.38964
2 victim_driver:Q victim_receiver_1:SCE 1094.30047
3 victim_driver:Q victim_receiver_2:CLK 1330.64587
4 victim_driver:Q victim_receiver_3:GATE_N 1668.95109
*END

*D_NET aggressor 68.4093728
*CONN
*I aggressor_driver:Q O *D sg13g2_dfrbp_1
*I aggressor_receiver:D I *D sg13g2_dfrbp_2
*CAP
1 aggressor_driver:Q 23.361959
2 aggressor:1 45.0474138
*RES
1 aggressor_driver:Q aggressor:1 2750.1986
2 aggressor_driver:Q aggressor_receiver:D 2256.83969
*END
