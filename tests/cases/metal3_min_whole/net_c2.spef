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

*D_NET victim 129.41
*CONN
*I victim_driver:Q O *D sg13g2_dfrbp_1
*I victim_receiver_1:SCE I *D sg13g2_sdfbbp_1
*I victim_receiver_2:CLK I *D sg13g2_dfrbp_1
*I victim_receiver_3:GATE_N I *D sg13g2_dllrq_1
*CAP
1 victim_driver:Q 1.22868
2 victim:1 2.45735
3 victim:2 2.45735
4 victim:3 2.45735
5 victim:4 2.45735
6 victim:5 2.45735
7 victim:6 2.45735
8 victim:7 2.45735
9 victim:8 2.45735
10 victim:9 2.45735
11 victim:10 2.45735
12 victim:11 2.45735
13 victim:12 2.45735
14 victim:13 2.45735
15 victim:14 2.45735
16 victim:15 2.45735
17 victim:16 2.45735
18 victim:17 2.45735
19 victim:18 2.45735
20 victim:19 2.45735
21 victim:20 2.45735
22 victim:21 2.45735
23 victim:22 2.45735
24 victim:23 2.45735
25 victim:24 2.45735
26 victim:25 2.45735
27 victim:26 2.45735
28 victim:27 2.45735
29 victim:28 2.45735
30 victim:29 2.45735
31 victim:30 2.62011
32 victim:31 2.45735
33 victim:32 2.45735
34 victim:33 2.45735
35 victim:34 2.45735
36 victim:35 2.45735
37 victim:36 2.62011
38 victim:37 2.45735
39 victim:38 2.45735
40 victim:39 2.45735
41 victim:40 2.45735
42 victim:41 2.45735
43 victim:42 2.45735
44 victim:43 2.45735
45 victim:44 2.45735
46 victim:45 2.45735
47 victim:46 2.45735
48 victim:47 2.45735
49 victim:48 2.45735
50 victim:49 2.45735
51 victim:50 2.45735
52 victim:51 2.45735
53 victim_receiver_3:GATE_N 1.22868
54 victim:53 0.325514
55 victim:54 0.325514
56 victim_receiver_1:SCE 0.162757
57 victim:55 0.325514
58 victim_receiver_2:CLK 0.162757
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
52 victim:51 victim_receiver_3:GATE_N 2.2
53 victim:30 victim:53 2.2
54 victim:53 victim:54 2.2
55 victim:54 victim_receiver_1:SCE 2.2
56 victim:36 victim:55 2.2
57 victim:55 victim_receiver_2:CLK 2.2
*END

*D_NET aggressor 127.782
*CONN
*I aggressor_driver:Q O *D sg13g2_dfrbp_1
*I aggressor_receiver:D I *D sg13g2_dfrbp_2
*CAP
1 aggressor_driver:Q 1.22868
2 aggressor:1 2.45735
3 aggressor:2 2.45735
4 aggressor:3 2.45735
5 aggressor:4 2.45735
6 aggressor:5 2.45735
7 aggressor:6 2.45735
8 aggressor:7 2.45735
9 aggressor:8 2.45735
10 aggressor:9 2.45735
11 aggressor:10 2.45735
12 aggressor:11 2.45735
13 aggressor:12 2.45735
14 aggressor:13 2.45735
15 aggressor:14 2.45735
16 aggressor:15 2.45735
17 aggressor:16 2.45735
18 aggressor:17 2.45735
19 aggressor:18 2.45735
20 aggressor:19 2.45735
21 aggressor:20 2.45735
22 aggressor:21 2.45735
23 aggressor:22 2.45735
24 aggressor:23 2.45735
25 aggressor:24 2.45735
26 aggressor:25 2.45735
27 aggressor:26 2.45735
28 aggressor:27 2.45735
29 aggressor:28 2.45735
30 aggressor:29 2.45735
31 aggressor:30 2.45735
32 aggressor:31 2.45735
33 aggressor:32 2.45735
34 aggressor:33 2.45735
35 aggressor:34 2.45735
36 aggressor:35 2.45735
37 aggressor:36 2.45735
38 aggressor:37 2.45735
39 aggressor:38 2.45735
40 aggressor:39 2.45735
41 aggressor:40 2.45735
42 aggressor:41 2.45735
43 aggressor:42 2.45735
44 aggressor:43 2.45735
45 aggressor:44 2.45735
46 aggressor:45 2.45735
47 aggressor:46 2.45735
48 aggressor:47 2.45735
49 aggressor:48 2.45735
50 aggressor:49 2.45735
51 aggressor:50 2.45735
52 aggressor:51 2.45735
53 aggressor_receiver:D 1.22868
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
