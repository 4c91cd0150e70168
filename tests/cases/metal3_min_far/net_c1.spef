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

*D_NET victim 91.8734
*CONN
*I victim_driver:Q O *D sg13g2_sdfbbp_1
*I victim_receiver_1:CLK I *D sg13g2_sdfbbp_1
*I victim_receiver_2:GATE_N I *D sg13g2_dllrq_1
*I victim_receiver_3:GATE_N I *D sg13g2_dllrq_1
*CAP
1 victim_driver:Q 0.162757
2 victim:1 0.325514
3 victim:2 0.325514
4 victim:3 0.325514
5 victim:4 0.325514
6 victim:5 0.325514
7 victim:6 0.325514
8 victim:7 0.325514
9 victim:8 0.325514
10 victim:9 0.325514
11 victim:10 0.325514
12 victim:11 0.325514
13 victim:12 0.325514
14 victim:13 0.325514
15 victim:14 0.325514
16 victim:15 0.325514
17 victim:16 0.325514
18 victim:17 0.325514
19 victim:18 0.325514
20 victim:19 0.325514
21 victim:20 0.325514
22 victim:21 0.325514
23 victim:22 0.325514
24 victim:23 0.325514
25 victim:24 0.325514
26 victim:25 0.325514
27 victim:26 0.325514
28 victim:27 0.325514
29 victim:28 0.325514
30 victim:29 0.325514
31 victim:30 0.325514
32 victim:31 0.325514
33 victim:32 0.325514
34 victim:33 0.325514
35 victim:34 0.325514
36 victim:35 0.325514
37 victim:36 0.325514
38 victim:37 0.325514
39 victim:38 0.325514
40 victim:39 0.325514
41 victim:40 0.325514
42 victim:41 0.325514
43 victim:42 0.325514
44 victim:43 0.325514
45 victim:44 0.325514
46 victim:45 0.325514
47 victim:46 0.325514
48 victim:47 0.325514
49 victim:48 0.325514
50 victim:49 0.325514
51 victim:50 0.325514
52 victim:51 0.325514
53 victim:52 0.325514
54 victim:53 0.325514
55 victim:54 0.820539
56 victim:55 1.31556
57 victim:56 1.31556
58 victim:57 1.31556
59 victim:58 1.31556
60 victim:59 1.31556
61 victim:60 1.31556
62 victim:61 1.31556
63 victim:62 1.31556
64 victim:63 1.31556
65 victim:64 1.47832
66 victim:65 1.31556
67 victim:66 1.31556
68 victim:67 1.31556
69 victim:68 1.31556
70 victim:69 1.31556
71 victim:70 1.31556
72 victim:71 1.31556
73 victim:72 1.31556
74 victim:73 1.31556
75 victim:74 1.31556
76 victim:75 1.47832
77 victim:76 1.31556
78 victim:77 1.31556
79 victim:78 1.31556
80 victim:79 1.31556
81 victim:80 1.31556
82 victim:81 1.31556
83 victim:82 1.31556
84 victim:83 1.31556
85 victim:84 1.31556
86 victim:85 1.31556
87 victim:86 1.31556
88 victim:87 1.31556
89 victim:88 1.31556
90 victim:89 1.31556
91 victim:90 1.31556
92 victim:91 1.31556
93 victim:92 1.31556
94 victim:93 1.31556
95 victim:94 1.31556
96 victim:95 1.31556
97 victim:96 1.31556
98 victim:97 1.31556
99 victim:98 1.31556
100 victim:99 1.31556
101 victim:100 1.31556
102 victim:101 1.31556
103 victim:102 1.31556
104 victim:103 1.31556
105 victim:104 1.31556
106 victim:105 1.31556
107 victim:106 1.31556
108 victim:107 1.31556
109 victim_receiver_3:GATE_N 0.657782
110 victim:109 0.325514
111 victim:110 0.325514
112 victim:111 0.325514
113 victim:112 0.325514
114 victim:113 0.325514
115 victim:114 0.325514
116 victim:115 0.325514
117 victim_receiver_1:CLK 0.162757
118 victim:116 0.325514
119 victim_receiver_2:GATE_N 0.162757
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
72 victim:71 victim:72 2.2
73 victim:72 victim:73 2.2
74 victim:73 victim:74 2.2
75 victim:74 victim:75 2.2
76 victim:75 victim:76 2.2
77 victim:76 victim:77 2.2
78 victim:77 victim:78 2.2
79 victim:78 victim:79 2.2
80 victim:79 victim:80 2.2
81 victim:80 victim:81 2.2
82 victim:81 victim:82 2.2
83 victim:82 victim:83 2.2
84 victim:83 victim:84 2.2
85 victim:84 victim:85 2.2
86 victim:85 victim:86 2.2
87 victim:86 victim:87 2.2
88 victim:87 victim:88 2.2
89 victim:88 victim:89 2.2
90 victim:89 victim:90 2.2
91 victim:90 victim:91 2.2
92 victim:91 victim:92 2.2
93 victim:92 victim:93 2.2
94 victim:93 victim:94 2.2
95 victim:94 victim:95 2.2
96 victim:95 victim:96 2.2
97 victim:96 victim:97 2.2
98 victim:97 victim:98 2.2
99 victim:98 victim:99 2.2
100 victim:99 victim:100 2.2
101 victim:100 victim:101 2.2
102 victim:101 victim:102 2.2
103 victim:102 victim:103 2.2
104 victim:103 victim:104 2.2
105 victim:104 victim:105 2.2
106 victim:105 victim:106 2.2
107 victim:106 victim:107 2.2
108 victim:107 victim_receiver_3:GATE_N 2.2
109 victim:64 victim:109 2.2
110 victim:109 victim:110 2.2
111 victim:110 victim:111 2.2
112 victim:111 victim:112 2.2
113 victim:112 victim:113 2.2
114 victim:113 victim:114 2.2
115 victim:114 victim:115 2.2
116 victim:115 victim_receiver_1:CLK 2.2
117 victim:75 victim:116 2.2
118 victim:116 victim_receiver_2:GATE_N 2.2
*END

*D_NET aggressor 71.0405
*CONN
*I aggressor_driver:Q O *D sg13g2_dlhq_1
*I aggressor_receiver:D I *D sg13g2_sdfbbp_1
*CAP
1 aggressor_driver:Q 0.657782
2 aggressor:1 1.31556
3 aggressor:2 1.31556
4 aggressor:3 1.31556
5 aggressor:4 1.31556
6 aggressor:5 1.31556
7 aggressor:6 1.31556
8 aggressor:7 1.31556
9 aggressor:8 1.31556
10 aggressor:9 1.31556
11 aggressor:10 1.31556
12 aggressor:11 1.31556
13 aggressor:12 1.31556
14 aggressor:13 1.31556
15 aggressor:14 1.31556
16 aggressor:15 1.31556
17 aggressor:16 1.31556
18 aggressor:17 1.31556
19 aggressor:18 1.31556
20 aggressor:19 1.31556
21 aggressor:20 1.31556
22 aggressor:21 1.31556
23 aggressor:22 1.31556
24 aggressor:23 1.31556
25 aggressor:24 1.31556
26 aggressor:25 1.31556
27 aggressor:26 1.31556
28 aggressor:27 1.31556
29 aggressor:28 1.31556
30 aggressor:29 1.31556
31 aggressor:30 1.31556
32 aggressor:31 1.31556
33 aggressor:32 1.31556
34 aggressor:33 1.31556
35 aggressor:34 1.31556
36 aggressor:35 1.31556
37 aggressor:36 1.31556
38 aggressor:37 1.31556
39 aggressor:38 1.31556
40 aggressor:39 1.31556
41 aggressor:40 1.31556
42 aggressor:41 1.31556
43 aggressor:42 1.31556
44 aggressor:43 1.31556
45 aggressor:44 1.31556
46 aggressor:45 1.31556
47 aggressor:46 1.31556
48 aggressor:47 1.31556
49 aggressor:48 1.31556
50 aggressor:49 1.31556
51 aggressor:50 1.31556
52 aggressor:51 1.31556
53 aggressor:52 1.31556
54 aggressor:53 1.31556
55 aggressor_receiver:D 0.657782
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
52 aggressor:51 aggressor:52 2.2
53 aggressor:52 aggressor:53 2.2
54 aggressor:53 aggressor_receiver:D 2.2
*END
