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

*D_NET victim 37.9147
*CONN
*I victim_driver:Q O *D sg13g2_dlhq_1
*I victim_receiver_1:D I *D sg13g2_dlhq_1
*CAP
1 victim_driver:Q 0.648687
2 victim:1 1.29737
3 victim:2 1.29737
4 victim:3 1.29737
5 victim:4 1.29737
6 victim:5 1.29737
7 victim:6 1.29737
8 victim:7 1.29737
9 victim:8 1.29737
10 victim:9 1.29737
11 victim:10 1.29737
12 victim:11 1.29737
13 victim:12 1.29737
14 victim:13 1.29737
15 victim:14 1.29737
16 victim:15 1.29737
17 victim:16 1.29737
18 victim:17 1.29737
19 victim:18 1.29737
20 victim:19 1.29737
21 victim:20 1.29737
22 victim:21 1.29737
23 victim:22 1.29737
24 victim:23 1.29737
25 victim:24 0.78989
26 victim:25 0.282406
27 victim:26 0.282406
28 victim:27 0.282406
29 victim:28 0.282406
30 victim:29 0.282406
31 victim:30 0.282406
32 victim:31 0.282406
33 victim:32 0.282406
34 victim:33 0.282406
35 victim:34 0.282406
36 victim:35 0.282406
37 victim:36 0.282406
38 victim:37 0.282406
39 victim:38 0.282406
40 victim:39 0.282406
41 victim:40 0.282406
42 victim:41 0.282406
43 victim:42 0.282406
44 victim:43 0.282406
45 victim:44 0.282406
46 victim:45 0.282406
47 victim:46 0.282406
48 victim:47 0.282406
49 victim_receiver_1:D 0.141203
*RES
1 victim_driver:Q victim:1 2.2
2 victim:1 victim:2 2.2
3 victim:2 victim:3 2.2
4 victim:3 victim:4 2.2
5 victim:4 victim:5 2.2
6 victim:5 victim:6 2.2
7 victim:6 victim:7 2.2
8 victim:7 victim:8 2.2
9 victim:8 victim:9 2.2
10 victim:9 victim:10 2.2
11 victim:10 victim:11 2.2
12 victim:11 victim:12 2.2
13 victim:12 victim:13 2.2
14 victim:13 victim:14 2.2
15 victim:14 victim:15 2.2
16 victim:15 victim:16 2.2
17 victim:16 victim:17 2.2
18 victim:17 victim:18 2.2
19 victim:18 victim:19 2.2
20 victim:19 victim:20 2.2
21 victim:20 victim:21 2.2
22 victim:21 victim:22 2.2
23 victim:22 victim:23 2.2
24 victim:23 victim:24 2.2
25 victim:24 victim:25 2.2
26 victim:25 victim:26 2.2
27 victim:26 victim:27 2.2
28 victim:27 victim:28 2.2
29 victim:28 victim:29 2.2
30 victim:29 victim:30 2.2
31 victim:30 victim:31 2.2
32 victim:31 victim:32 2.2
33 victim:32 victim:33 2.2
34 victim:33 victim:34 2.2
35 victim:34 victim:35 2.2
36 victim:35 victim:36 2.2
37 victim:36 victim:37 2.2
38 victim:37 victim:38 2.2
39 victim:38 victim:39 2.2
40 victim:39 victim:40 2.2
41 victim:40 victim:41 2.2
42 victim:41 victim:42 2.2
43 victim:42 victim:43 2.2
44 victim:43 victim:44 2.2
45 victim:44 victim:45 2.2
46 victim:45 victim:46 2.2
47 victim:46 victim:47 2.2
48 victim:47 victim_receiver_1:D 2.2
*END

*D_NET aggressor 31.137
*CONN
*I aggressor_driver:Q O *D sg13g2_dfrbp_1
*I aggressor_receiver:D I *D sg13g2_dllrq_1
*CAP
1 aggressor_driver:Q 0.648687
2 aggressor:1 1.29737
3 aggressor:2 1.29737
4 aggressor:3 1.29737
5 aggressor:4 1.29737
6 aggressor:5 1.29737
7 aggressor:6 1.29737
8 aggressor:7 1.29737
9 aggressor:8 1.29737
10 aggressor:9 1.29737
11 aggressor:10 1.29737
12 aggressor:11 1.29737
13 aggressor:12 1.29737
14 aggressor:13 1.29737
15 aggressor:14 1.29737
16 aggressor:15 1.29737
17 aggressor:16 1.29737
18 aggressor:17 1.29737
19 aggressor:18 1.29737
20 aggressor:19 1.29737
21 aggressor:20 1.29737
22 aggressor:21 1.29737
23 aggressor:22 1.29737
24 aggressor:23 1.29737
25 aggressor_receiver:D 0.648687
*RES
1 aggressor_driver:Q aggressor:1 2.2
2 aggressor:1 aggressor:2 2.2
3 aggressor:2 aggressor:3 2.2
4 aggressor:3 aggressor:4 2.2
5 aggressor:4 aggressor:5 2.2
6 aggressor:5 aggressor:6 2.2
7 aggressor:6 aggressor:7 2.2
8 aggressor:7 aggressor:8 2.2
9 aggressor:8 aggressor:9 2.2
10 aggressor:9 aggressor:10 2.2
11 aggressor:10 aggressor:11 2.2
12 aggressor:11 aggressor:12 2.2
13 aggressor:12 aggressor:13 2.2
14 aggressor:13 aggressor:14 2.2
15 aggressor:14 aggressor:15 2.2
16 aggressor:15 aggressor:16 2.2
17 aggressor:16 aggressor:17 2.2
18 aggressor:17 aggressor:18 2.2
19 aggressor:18 aggressor:19 2.2
20 aggressor:19 aggressor:20 2.2
21 aggressor:20 aggressor:21 2.2
22 aggressor:21 aggressor:22 2.2
23 aggressor:22 aggressor:23 2.2
24 aggressor:23 aggressor_receiver:D 2.2
*END
