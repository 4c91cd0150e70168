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

*D_NET victim 69.9584
*CONN
*I victim_driver:Q O *D sg13g2_dfrbp_2
*I victim_receiver_1:CLK I *D sg13g2_dfrbp_2
*I victim_receiver_2:GATE_N I *D sg13g2_dllrq_1
*I victim_receiver_3:SCE I *D sg13g2_sdfbbp_1
*CAP
1 victim_driver:Q 0.633948
2 victim:1 1.2679
3 victim:2 1.2679
4 victim:3 1.2679
5 victim:4 1.2679
6 victim:5 1.2679
7 victim:6 1.2679
8 victim:7 1.2679
9 victim:8 1.2679
10 victim:9 1.2679
11 victim:10 1.2679
12 victim:11 1.2679
13 victim:12 1.2679
14 victim:13 1.2679
15 victim:14 1.2679
16 victim:15 1.2679
17 victim:16 1.2679
18 victim:17 1.2679
19 victim:18 1.2679
20 victim:19 1.2679
21 victim:20 1.2679
22 victim:21 1.2679
23 victim:22 1.2679
24 victim:23 1.2679
25 victim:24 1.2679
26 victim:25 1.2679
27 victim:26 1.2679
28 victim:27 1.2679
29 victim:28 1.2679
30 victim:29 1.2679
31 victim:30 1.2679
32 victim:31 1.2679
33 victim:32 1.2679
34 victim:33 1.2679
35 victim:34 1.2679
36 victim:35 1.2679
37 victim:36 1.2679
38 victim:37 1.2679
39 victim:38 1.2679
40 victim:39 1.2679
41 victim:40 1.45098
42 victim:41 1.2679
43 victim:42 1.45098
44 victim:43 1.2679
45 victim:44 1.2679
46 victim:45 1.2679
47 victim:46 1.2679
48 victim:47 1.2679
49 victim:48 1.2679
50 victim:49 1.2679
51 victim:50 1.2679
52 victim:51 1.2679
53 victim_receiver_3:SCE 0.633948
54 victim:53 0.36616
55 victim:54 0.36616
56 victim:55 0.36616
57 victim:56 0.36616
58 victim:57 0.36616
59 victim:58 0.36616
60 victim:59 0.36616
61 victim:60 0.36616
62 victim_receiver_1:CLK 0.18308
63 victim:61 0.36616
64 victim_receiver_2:GATE_N 0.18308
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
48 victim:47 victim:48 2.2
49 victim:48 victim:49 2.2
50 victim:49 victim:50 2.2
51 victim:50 victim:51 2.2
52 victim:51 victim_receiver_3:SCE 2.2
53 victim:40 victim:53 2.2
54 victim:53 victim:54 2.2
55 victim:54 victim:55 2.2
56 victim:55 victim:56 2.2
57 victim:56 victim:57 2.2
58 victim:57 victim:58 2.2
59 victim:58 victim:59 2.2
60 victim:59 victim:60 2.2
61 victim:60 victim_receiver_1:CLK 2.2
62 victim:42 victim:61 2.2
63 victim:61 victim_receiver_2:GATE_N 2.2
*END

*D_NET aggressor 65.9306
*CONN
*I aggressor_driver:Q O *D sg13g2_dllrq_1
*I aggressor_receiver:D I *D sg13g2_dfrbp_2
*CAP
1 aggressor_driver:Q 0.633948
2 aggressor:1 1.2679
3 aggressor:2 1.2679
4 aggressor:3 1.2679
5 aggressor:4 1.2679
6 aggressor:5 1.2679
7 aggressor:6 1.2679
8 aggressor:7 1.2679
9 aggressor:8 1.2679
10 aggressor:9 1.2679
11 aggressor:10 1.2679
12 aggressor:11 1.2679
13 aggressor:12 1.2679
14 aggressor:13 1.2679
15 aggressor:14 1.2679
16 aggressor:15 1.2679
17 aggressor:16 1.2679
18 aggressor:17 1.2679
19 aggressor:18 1.2679
20 aggressor:19 1.2679
21 aggressor:20 1.2679
22 aggressor:21 1.2679
23 aggressor:22 1.2679
24 aggressor:23 1.2679
25 aggressor:24 1.2679
26 aggressor:25 1.2679
27 aggressor:26 1.2679
28 aggressor:27 1.2679
29 aggressor:28 1.2679
30 aggressor:29 1.2679
31 aggressor:30 1.2679
32 aggressor:31 1.2679
33 aggressor:32 1.2679
34 aggressor:33 1.2679
35 aggressor:34 1.2679
36 aggressor:35 1.2679
37 aggressor:36 1.2679
38 aggressor:37 1.2679
39 aggressor:38 1.2679
40 aggressor:39 1.2679
41 aggressor:40 1.2679
42 aggressor:41 1.2679
43 aggressor:42 1.2679
44 aggressor:43 1.2679
45 aggressor:44 1.2679
46 aggressor:45 1.2679
47 aggressor:46 1.2679
48 aggressor:47 1.2679
49 aggressor:48 1.2679
50 aggressor:49 1.2679
51 aggressor:50 1.2679
52 aggressor:51 1.2679
53 aggressor_receiver:D 0.633948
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
24 aggressor:23 aggressor:24 2.2
25 aggressor:24 aggressor:25 2.2
26 aggressor:25 aggressor:26 2.2
27 aggressor:26 aggressor:27 2.2
28 aggressor:27 aggressor:28 2.2
29 aggressor:28 aggressor:29 2.2
30 aggressor:29 aggressor:30 2.2
31 aggressor:30 aggressor:31 2.2
32 aggressor:31 aggressor:32 2.2
33 aggressor:32 aggressor:33 2.2
34 aggressor:33 aggressor:34 2.2
35 aggressor:34 aggressor:35 2.2
36 aggressor:35 aggressor:36 2.2
37 aggressor:36 aggressor:37 2.2
38 aggressor:37 aggressor:38 2.2
39 aggressor:38 aggressor:39 2.2
40 aggressor:39 aggressor:40 2.2
41 aggressor:40 aggressor:41 2.2
42 aggressor:41 aggressor:42 2.2
43 aggressor:42 aggressor:43 2.2
44 aggressor:43 aggressor:44 2.2
45 aggressor:44 aggressor:45 2.2
46 aggressor:45 aggressor:46 2.2
47 aggressor:46 aggressor:47 2.2
48 aggressor:47 aggressor:48 2.2
49 aggressor:48 aggressor:49 2.2
50 aggressor:49 aggressor:50 2.2
51 aggressor:50 aggressor:51 2.2
52 aggressor:51 aggressor_receiver:D 2.2
*END
