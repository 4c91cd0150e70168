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

*D_NET victim 15.3996
*CONN
*I victim_driver:Q O *D sg13g2_dfrbp_2
*I victim_receiver_1:SCE I *D sg13g2_sdfbbp_1
*I victim_receiver_2:SCE I *D sg13g2_sdfbbp_1
*CAP
1 victim_driver:Q 0.141203
2 victim:1 0.282406
3 victim:2 0.282406
4 victim:3 0.282406
5 victim:4 0.282406
6 victim:5 0.282406
7 victim:6 0.282406
8 victim:7 0.282406
9 victim:8 0.282406
10 victim:9 0.282406
11 victim:10 0.282406
12 victim:11 0.282406
13 victim:12 0.282406
14 victim:13 0.282406
15 victim:14 0.282406
16 victim:15 0.282406
17 victim:16 0.282406
18 victim:17 0.282406
19 victim:18 0.282406
20 victim:19 0.282406
21 victim:20 0.282406
22 victim:21 0.282406
23 victim:22 0.282406
24 victim:23 0.282406
25 victim:24 0.282406
26 victim:25 0.282406
27 victim:26 0.282406
28 victim:27 0.282406
29 victim:28 0.282406
30 victim:29 0.282406
31 victim:30 0.282406
32 victim:31 0.282406
33 victim:32 0.282406
34 victim:33 0.216211
35 victim:34 0.150017
36 victim:35 0.150017
37 victim:36 0.150017
38 victim:37 0.150017
39 victim:38 0.150017
40 victim:39 0.150017
41 victim:40 0.150017
42 victim:41 0.150017
43 victim:42 0.150017
44 victim:43 0.150017
45 victim:44 0.150017
46 victim:45 0.150017
47 victim:46 0.150017
48 victim:47 0.150017
49 victim:48 0.150017
50 victim:49 0.29122
51 victim:50 0.150017
52 victim:51 0.150017
53 victim:52 0.150017
54 victim:53 0.150017
55 victim:54 0.150017
56 victim:55 0.150017
57 victim:56 0.150017
58 victim:57 0.150017
59 victim:58 0.150017
60 victim:59 0.150017
61 victim:60 0.150017
62 victim:61 0.150017
63 victim:62 0.150017
64 victim:63 0.150017
65 victim:64 0.150017
66 victim:65 0.150017
67 victim_receiver_2:SCE 0.0750085
68 victim:67 0.282406
69 victim:68 0.282406
70 victim:69 0.282406
71 victim_receiver_1:SCE 0.141203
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
52 victim:51 victim:52 2.2
53 victim:52 victim:53 2.2
54 victim:53 victim:54 2.2
55 victim:54 victim:55 2.2
56 victim:55 victim:56 2.2
57 victim:56 victim:57 2.2
58 victim:57 victim:58 2.2
59 victim:58 victim:59 2.2
60 victim:59 victim:60 2.2
61 victim:60 victim:61 2.2
62 victim:61 victim:62 2.2
63 victim:62 victim:63 2.2
64 victim:63 victim:64 2.2
65 victim:64 victim:65 2.2
66 victim:65 victim_receiver_2:SCE 2.2
67 victim:49 victim:67 2.2
68 victim:67 victim:68 2.2
69 victim:68 victim:69 2.2
70 victim:69 victim_receiver_1:SCE 2.2
*END

*D_NET aggressor 4.95056
*CONN
*I aggressor_driver:Q O *D sg13g2_sdfbbp_1
*I aggressor_receiver:D I *D sg13g2_dlhq_1
*CAP
1 aggressor_driver:Q 0.0750085
2 aggressor:1 0.150017
3 aggressor:2 0.150017
4 aggressor:3 0.150017
5 aggressor:4 0.150017
6 aggressor:5 0.150017
7 aggressor:6 0.150017
8 aggressor:7 0.150017
9 aggressor:8 0.150017
10 aggressor:9 0.150017
11 aggressor:10 0.150017
12 aggressor:11 0.150017
13 aggressor:12 0.150017
14 aggressor:13 0.150017
15 aggressor:14 0.150017
16 aggressor:15 0.150017
17 aggressor:16 0.150017
18 aggressor:17 0.150017
19 aggressor:18 0.150017
20 aggressor:19 0.150017
21 aggressor:20 0.150017
22 aggressor:21 0.150017
23 aggressor:22 0.150017
24 aggressor:23 0.150017
25 aggressor:24 0.150017
26 aggressor:25 0.150017
27 aggressor:26 0.150017
28 aggressor:27 0.150017
29 aggressor:28 0.150017
30 aggressor:29 0.150017
31 aggressor:30 0.150017
32 aggressor:31 0.150017
33 aggressor:32 0.150017
34 aggressor_receiver:D 0.0750085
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
33 aggressor:32 aggressor_receiver:D 2.2
*END
