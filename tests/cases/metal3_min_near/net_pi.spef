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

*D_NET victim 34.4626561
*CONN
*I victim_driver:Q O *D sg13g2_dlhq_1
*I victim_receiver_1:GATE_N I *D sg13g2_dllrq_1
*CAP
1 victim_driver:Q 14.8987738
2 victim:1 19.5638823
*RES
1 victim_driver:Q victim:1 2334.31643
2 victim_driver:Q victim_receiver_1:GATE_N 473.741756
*END

*D_NET aggressor 27.6268621
*CONN
*I aggressor_driver:Q O *D sg13g2_dfrbp_1
*I aggressor_receiver:D I *D sg13g2_dlhq_1
*CAP
1 aggressor_driver:Q 12.0781692
2 aggressor:1 15.5486929
*RES
1 aggressor_driver:Q aggressor:1 3641.2421
2 aggressor_driver:Q aggressor_receiver:D 284.461302
*END
