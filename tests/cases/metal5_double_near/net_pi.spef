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

*D_NET victim 78.0815109
*CONN
*I victim_driver:Q O *D sg13g2_dlhq_1
*I victim_receiver_1:GATE I *D sg13g2_dlhq_1
*I victim_receiver_2:D I *D sg13g2_dlhq_1
*I victim_receiver_3:D I *D sg13g2_dlhq_1
*CAP
1 victim_driver:Q 36.5136412
2 victim:1 41.5678697
*RES
1 victim_driver:Q victim:1 2048.37292
2 victim_driver:Q victim_receiver_1:GATE 3192.72148
3 victim_driver:Q victim_receiver_2:D 3937.84374
4 victim_driver:Q victim_receiver_3:D 4366.32721
*END

*D_NET aggressor 54.9242189
*CONN
*I aggressor_driver:Q O *D sg13g2_dllrq_1
*I aggressor_receiver:D I *D sg13g2_dfrbp_1
*CAP
1 aggressor_driver:Q 31.3467044
2 aggressor:1 23.5775145
*RES
1 aggressor_driver:Q aggressor:1 5684.05635
2 aggressor_driver:Q aggressor_receiver:D 2309.4537
*END
