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

*D_NET victim 107.783
*CONN
*I victim_driver:Q O *D sg13g2_dfrbp_2
*I victim_receiver_1:GATE I *D sg13g2_dlhq_1
*I victim_receiver_2:SCE I *D sg13g2_sdfbbp_1
*CAP
1 victim_driver:Q 1.25796
2 victim:1 2.51592
3 victim:2 2.51592
4 victim:3 2.51592
5 victim:4 2.51592
6 victim:5 2.51592
7 victim:6 2.51592
8 victim:7 2.51592
9 victim:8 2.51592
10 victim:9 2.51592
11 victim:10 2.51592
12 victim:11 2.51592
13 victim:12 2.51592
14 victim:13 2.51592
15 victim:14 2.51592
16 victim:15 2.51592
17 victim:16 2.51592
18 victim:17 2.51592
19 victim:18 2.51592
20 victim:19 2.51592
21 victim:20 2.699
22 victim:21 2.51592
23 victim:22 2.51592
24 victim:23 2.51592
25 victim:24 2.51592
26 victim:25 2.51592
27 victim:26 2.51592
28 victim:27 2.51592
29 victim:28 2.51592
30 victim:29 2.51592
31 victim:30 2.51592
32 victim:31 2.51592
33 victim:32 2.51592
34 victim:33 2.51592
35 victim:34 2.51592
36 victim:35 2.51592
37 victim:36 1.44104
38 victim:37 0.36616
39 victim:38 0.36616
40 victim:39 0.36616
41 victim:40 0.36616
42 victim:41 0.36616
43 victim:42 0.36616
44 victim:43 0.36616
45 victim:44 0.36616
46 victim:45 0.36616
47 victim:46 0.36616
48 victim:47 0.36616
49 victim:48 0.36616
50 victim:49 0.36616
51 victim:50 0.36616
52 victim:51 0.36616
53 victim:52 0.36616
54 victim:53 0.36616
55 victim:54 0.36616
56 victim:55 0.36616
57 victim:56 0.36616
58 victim:57 0.36616
59 victim:58 0.36616
60 victim:59 0.36616
61 victim:60 0.36616
62 victim:61 0.36616
63 victim:62 0.36616
64 victim:63 0.36616
65 victim:64 0.36616
66 victim:65 0.36616
67 victim:66 0.36616
68 victim:67 0.36616
69 victim:68 0.36616
70 victim:69 0.36616
71 victim:70 0.36616
72 victim:71 0.36616
73 victim_receiver_2:SCE 0.18308
74 victim:73 0.36616
75 victim:74 0.36616
76 victim:75 0.36616
77 victim:76 0.36616
78 victim:77 0.36616
79 victim:78 0.36616
80 victim:79 0.36616
81 victim:80 0.36616
82 victim:81 0.36616
83 victim:82 0.36616
84 victim_receiver_1:GATE 0.18308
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
66 victim:65 victim:66 2.2
67 victim:66 victim:67 2.2
68 victim:67 victim:68 2.2
69 victim:68 victim:69 2.2
70 victim:69 victim:70 2.2
71 victim:70 victim:71 2.2
72 victim:71 victim_receiver_2:SCE 2.2
73 victim:20 victim:73 2.2
74 victim:73 victim:74 2.2
75 victim:74 victim:75 2.2
76 victim:75 victim:76 2.2
77 victim:76 victim:77 2.2
78 victim:77 victim:78 2.2
79 victim:78 victim:79 2.2
80 victim:79 victim:80 2.2
81 victim:80 victim:81 2.2
82 victim:81 victim:82 2.2
83 victim:82 victim_receiver_1:GATE 2.2
*END

*D_NET aggressor 90.5732
*CONN
*I aggressor_driver:Q O *D sg13g2_dfrbp_2
*I aggressor_receiver:D I *D sg13g2_dlhq_1
*CAP
1 aggressor_driver:Q 1.25796
2 aggressor:1 2.51592
3 aggressor:2 2.51592
4 aggressor:3 2.51592
5 aggressor:4 2.51592
6 aggressor:5 2.51592
7 aggressor:6 2.51592
8 aggressor:7 2.51592
9 aggressor:8 2.51592
10 aggressor:9 2.51592
11 aggressor:10 2.51592
12 aggressor:11 2.51592
13 aggressor:12 2.51592
14 aggressor:13 2.51592
15 aggressor:14 2.51592
16 aggressor:15 2.51592
17 aggressor:16 2.51592
18 aggressor:17 2.51592
19 aggressor:18 2.51592
20 aggressor:19 2.51592
21 aggressor:20 2.51592
22 aggressor:21 2.51592
23 aggressor:22 2.51592
24 aggressor:23 2.51592
25 aggressor:24 2.51592
26 aggressor:25 2.51592
27 aggressor:26 2.51592
28 aggressor:27 2.51592
29 aggressor:28 2.51592
30 aggressor:29 2.51592
31 aggressor:30 2.51592
32 aggressor:31 2.51592
33 aggressor:32 2.51592
34 aggressor:33 2.51592
35 aggressor:34 2.51592
36 aggressor:35 2.51592
37 aggressor_receiver:D 1.25796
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
36 aggressor:35 aggressor_receiver:D 2.2
*END
