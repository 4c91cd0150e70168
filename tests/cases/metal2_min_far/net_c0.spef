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

*D_NET victim 36.2987
*CONN
*I victim_driver:Q O *D sg13g2_dfrbp_1
*I victim_receiver_1:D I *D sg13g2_dllrq_1
*I victim_receiver_2:D I *D sg13g2_dlhq_1
*I victim_receiver_3:GATE I *D sg13g2_dlhq_1
*CAP
1 victim_driver:Q 0.18308
2 victim:1 0.36616
3 victim:2 0.36616
4 victim:3 0.36616
5 victim:4 0.36616
6 victim:5 0.36616
7 victim:6 0.36616
8 victim:7 0.36616
9 victim:8 0.36616
10 victim:9 0.36616
11 victim:10 0.36616
12 victim:11 0.36616
13 victim:12 0.36616
14 victim:13 0.36616
15 victim:14 0.36616
16 victim:15 0.36616
17 victim:16 0.36616
18 victim:17 0.36616
19 victim:18 0.36616
20 victim:19 0.36616
21 victim:20 0.36616
22 victim:21 0.36616
23 victim:22 0.36616
24 victim:23 0.36616
25 victim:24 0.36616
26 victim:25 0.36616
27 victim:26 0.36616
28 victim:27 0.36616
29 victim:28 0.36616
30 victim:29 0.36616
31 victim:30 0.36616
32 victim:31 0.36616
33 victim:32 0.36616
34 victim:33 0.36616
35 victim:34 0.36616
36 victim:35 0.36616
37 victim:36 0.36616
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
56 victim:55 0.466466
57 victim:56 0.200611
58 victim:57 0.200611
59 victim:58 0.200611
60 victim:59 0.200611
61 victim:60 0.200611
62 victim:61 0.200611
63 victim:62 0.200611
64 victim:63 0.200611
65 victim:64 0.200611
66 victim:65 0.200611
67 victim:66 0.200611
68 victim:67 0.200611
69 victim:68 0.200611
70 victim:69 0.200611
71 victim:70 0.200611
72 victim:71 0.200611
73 victim:72 0.200611
74 victim:73 0.200611
75 victim:74 0.200611
76 victim:75 0.200611
77 victim:76 0.200611
78 victim:77 0.383691
79 victim:78 0.200611
80 victim:79 0.200611
81 victim:80 0.200611
82 victim:81 0.200611
83 victim:82 0.200611
84 victim:83 0.200611
85 victim:84 0.200611
86 victim:85 0.200611
87 victim:86 0.200611
88 victim:87 0.200611
89 victim:88 0.200611
90 victim:89 0.200611
91 victim:90 0.200611
92 victim:91 0.200611
93 victim:92 0.200611
94 victim:93 0.200611
95 victim:94 0.200611
96 victim:95 0.200611
97 victim:96 0.200611
98 victim:97 0.200611
99 victim:98 0.200611
100 victim:99 0.200611
101 victim:100 0.200611
102 victim:101 0.200611
103 victim:102 0.200611
104 victim:103 0.200611
105 victim:104 0.200611
106 victim:105 0.200611
107 victim:106 0.200611
108 victim:107 0.200611
109 victim:108 0.200611
110 victim:109 0.200611
111 victim_receiver_3:GATE 0.100306
112 victim:111 0.36616
113 victim:112 0.36616
114 victim:113 0.36616
115 victim:114 0.36616
116 victim:115 0.36616
117 victim:116 0.36616
118 victim:117 0.36616
119 victim:118 0.36616
120 victim:119 0.36616
121 victim_receiver_1:D 0.18308
122 victim:120 0.36616
123 victim:121 0.36616
124 victim:122 0.36616
125 victim_receiver_2:D 0.18308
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
108 victim:107 victim:108 2.2
109 victim:108 victim:109 2.2
110 victim:109 victim_receiver_3:GATE 2.2
111 victim:55 victim:111 2.2
112 victim:111 victim:112 2.2
113 victim:112 victim:113 2.2
114 victim:113 victim:114 2.2
115 victim:114 victim:115 2.2
116 victim:115 victim:116 2.2
117 victim:116 victim:117 2.2
118 victim:117 victim:118 2.2
119 victim:118 victim:119 2.2
120 victim:119 victim_receiver_1:D 2.2
121 victim:77 victim:120 2.2
122 victim:120 victim:121 2.2
123 victim:121 victim:122 2.2
124 victim:122 victim_receiver_2:D 2.2
*END

*D_NET aggressor 11.0336
*CONN
*I aggressor_driver:Q O *D sg13g2_dfrbp_2
*I aggressor_receiver:D I *D sg13g2_dllrq_1
*CAP
1 aggressor_driver:Q 0.100306
2 aggressor:1 0.200611
3 aggressor:2 0.200611
4 aggressor:3 0.200611
5 aggressor:4 0.200611
6 aggressor:5 0.200611
7 aggressor:6 0.200611
8 aggressor:7 0.200611
9 aggressor:8 0.200611
10 aggressor:9 0.200611
11 aggressor:10 0.200611
12 aggressor:11 0.200611
13 aggressor:12 0.200611
14 aggressor:13 0.200611
15 aggressor:14 0.200611
16 aggressor:15 0.200611
17 aggressor:16 0.200611
18 aggressor:17 0.200611
19 aggressor:18 0.200611
20 aggressor:19 0.200611
21 aggressor:20 0.200611
22 aggressor:21 0.200611
23 aggressor:22 0.200611
24 aggressor:23 0.200611
25 aggressor:24 0.200611
26 aggressor:25 0.200611
27 aggressor:26 0.200611
28 aggressor:27 0.200611
29 aggressor:28 0.200611
30 aggressor:29 0.200611
31 aggressor:30 0.200611
32 aggressor:31 0.200611
33 aggressor:32 0.200611
34 aggressor:33 0.200611
35 aggressor:34 0.200611
36 aggressor:35 0.200611
37 aggressor:36 0.200611
38 aggressor:37 0.200611
39 aggressor:38 0.200611
40 aggressor:39 0.200611
41 aggressor:40 0.200611
42 aggressor:41 0.200611
43 aggressor:42 0.200611
44 aggressor:43 0.200611
45 aggressor:44 0.200611
46 aggressor:45 0.200611
47 aggressor:46 0.200611
48 aggressor:47 0.200611
49 aggressor:48 0.200611
50 aggressor:49 0.200611
51 aggressor:50 0.200611
52 aggressor:51 0.200611
53 aggressor:52 0.200611
54 aggressor:53 0.200611
55 aggressor:54 0.200611
56 aggressor_receiver:D 0.100306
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
54 aggressor:53 aggressor:54 2.2
55 aggressor:54 aggressor_receiver:D 2.2
*END
