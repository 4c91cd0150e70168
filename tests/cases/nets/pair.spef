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
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET victim 0.0035
*CONN
*I victim_driver:Q O *D sg13g2_dfrbp_1
*I victim_receiver_1:D I *D sg13g2_dlhq_1
*CAP
1 victim_driver:Q 0.0005
2 victim:1 0.001
3 victim_receiver_1:D 0.0005
4 victim:1 aggressor:1 0.0015
*RES
1 victim_driver:Q victim:1 0.02
2 victim:1 victim_receiver_1:D 0.03
*END

*D_NET aggressor 0.0025
*CONN
*I aggressor_driver:Q O *D sg13g2_dfrbp_2
*I aggressor_receiver:D I *D sg13g2_dllrq_1
*CAP
1 aggressor_driver:Q 0.00025
2 aggressor:1 0.0005
3 aggressor_receiver:D 0.00025
4 aggressor:1 victim:1 0.0015
*RES
1 aggressor_driver:Q aggressor:1 0.01
2 aggressor:1 aggressor_receiver:D 0.01
*END
