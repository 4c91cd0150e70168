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

*D_NET victim 61.5945302
*CONN
*I victim_driver:Q O *D sg13g2_dllrq_1
*I victim_receiver_1:GATE_N I *D sg13g2_dllrq_1
*I victim_receiver_2:GATE_N I *D sg13g2_dllrq_1
*CAP
1 victim_driver:Q 18.3156315
2 victim:1 43.2788987
*RES
1 victim_driver:Q victim:1 1148.98667
2 victim_driver:Q victim_receiver_1:GATE_N 512.068172
3 victim_driver:Q victim_receiver_2:GATE_N 1128.23993
*END

*D_NET aggressor 59.7637302
*CONN
*I aggressor_driver:Q O *D sg13g2_dfrbp_2
*I aggressor_receiver:D I *D sg13g2_sdfbbp_1
*CAP
1 aggressor_driver:Q 20.4689273
2 aggressor:1 39.294803
*RES
1 aggressor_driver:Q aggressor:1 2640.93345
2 aggressor_driver:Q aggressor_receiver:D 1330.20307
*END
