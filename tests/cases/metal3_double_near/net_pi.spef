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

*D_NET victim 73.4872978
*CONN
*I victim_driver:Q O *D sg13g2_dfrbp_1
*I victim_receiver_1:D I *D sg13g2_sdfbbp_1
*CAP
1 victim_driver:Q 39.390968
2 victim:1 34.0963298
*RES
1 victim_driver:Q victim:1 2189.20349
2 victim_driver:Q victim_receiver_1:D 4464.69841
*END

*D_NET aggressor 49.7247758
*CONN
*I aggressor_driver:Q O *D sg13g2_sdfbbp_1
*I aggressor_receiver:D I *D sg13g2_dfrbp_1
*CAP
1 aggressor_driver:Q 30.690889
2 aggressor:1 19.0338868
*RES
1 aggressor_driver:Q aggressor:1 6127.19053
2 aggressor_driver:Q aggressor_receiver:D 2106.03082
*END
