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

*D_NET victim 55.9616
*CONN
*I victim_driver:Q O *D sg13g2_sdfbbp_1
*I victim_receiver_1:CLK I *D sg13g2_dfrbp_1
*I victim_receiver_2:GATE I *D sg13g2_dlhq_1
*CAP
1 victim_driver:Q 0.104478
2 victim:1 0.208956
3 victim:2 0.208956
4 victim:3 0.208956
5 victim:4 0.208956
6 victim:5 0.208956
7 victim:6 0.208956
8 victim:7 0.208956
9 victim:8 0.208956
10 victim:9 0.208956
11 victim:10 0.208956
12 victim:11 0.208956
13 victim:12 0.208956
14 victim:13 0.208956
15 victim:14 0.208956
16 victim:15 0.208956
17 victim:16 0.208956
18 victim:17 0.208956
19 victim:18 0.208956
20 victim:19 0.208956
21 victim:20 0.208956
22 victim:21 0.208956
23 victim:22 0.208956
24 victim:23 0.208956
25 victim:24 0.208956
26 victim:25 0.208956
27 victim:26 0.208956
28 victim:27 0.208956
29 victim:28 0.392036
30 victim:29 0.208956
31 victim:30 0.208956
32 victim:31 0.208956
33 victim:32 0.208956
34 victim:33 0.208956
35 victim:34 0.208956
36 victim:35 0.208956
37 victim:36 0.208956
38 victim:37 0.208956
39 victim:38 0.208956
40 victim:39 0.208956
41 victim:40 0.208956
42 victim:41 0.208956
43 victim:42 0.208956
44 victim:43 0.208956
45 victim:44 0.208956
46 victim:45 0.208956
47 victim:46 0.208956
48 victim:47 0.208956
49 victim:48 0.208956
50 victim:49 0.208956
51 victim:50 0.287558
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
73 victim:72 0.36616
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
84 victim:83 0.36616
85 victim:84 0.36616
86 victim:85 0.36616
87 victim:86 0.36616
88 victim:87 0.36616
89 victim:88 0.36616
90 victim:89 0.36616
91 victim:90 0.36616
92 victim:91 0.36616
93 victim:92 0.36616
94 victim:93 0.36616
95 victim:94 0.36616
96 victim:95 0.36616
97 victim:96 0.36616
98 victim:97 0.36616
99 victim:98 0.36616
100 victim:99 0.36616
101 victim_receiver_2:GATE 0.18308
102 victim:101 0.36616
103 victim_receiver_1:CLK 0.18308
104 victim:50 aggressor_driver:Q 0.264735
105 victim:49 aggressor:1 0.52947
106 victim:48 aggressor:2 0.52947
107 victim:47 aggressor:3 0.52947
108 victim:46 aggressor:4 0.52947
109 victim:45 aggressor:5 0.52947
110 victim:44 aggressor:6 0.52947
111 victim:43 aggressor:7 0.52947
112 victim:42 aggressor:8 0.52947
113 victim:41 aggressor:9 0.52947
114 victim:40 aggressor:10 0.52947
115 victim:39 aggressor:11 0.52947
116 victim:38 aggressor:12 0.52947
117 victim:37 aggressor:13 0.52947
118 victim:36 aggressor:14 0.52947
119 victim:35 aggressor:15 0.52947
120 victim:34 aggressor:16 0.52947
121 victim:33 aggressor:17 0.52947
122 victim:32 aggressor:18 0.52947
123 victim:31 aggressor:19 0.52947
124 victim:30 aggressor:20 0.52947
125 victim:29 aggressor:21 0.52947
126 victim:28 aggressor:22 0.52947
127 victim:27 aggressor:23 0.52947
128 victim:26 aggressor:24 0.52947
129 victim:25 aggressor:25 0.52947
130 victim:24 aggressor:26 0.52947
131 victim:23 aggressor:27 0.52947
132 victim:22 aggressor:28 0.52947
133 victim:21 aggressor:29 0.52947
134 victim:20 aggressor:30 0.52947
135 victim:19 aggressor:31 0.52947
136 victim:18 aggressor:32 0.52947
137 victim:17 aggressor:33 0.52947
138 victim:16 aggressor:34 0.52947
139 victim:15 aggressor:35 0.52947
140 victim:14 aggressor:36 0.52947
141 victim:13 aggressor:37 0.52947
142 victim:12 aggressor:38 0.52947
143 victim:11 aggressor:39 0.52947
144 victim:10 aggressor:40 0.52947
145 victim:9 aggressor:41 0.52947
146 victim:8 aggressor:42 0.52947
147 victim:7 aggressor:43 0.52947
148 victim:6 aggressor:44 0.52947
149 victim:5 aggressor:45 0.52947
150 victim:4 aggressor:46 0.52947
151 victim:3 aggressor:47 0.52947
152 victim:2 aggressor:48 0.52947
153 victim:1 aggressor:49 0.52947
154 victim_driver:Q aggressor_receiver:D 0.264735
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
100 victim:99 victim_receiver_2:GATE 2.2
101 victim:28 victim:101 2.2
102 victim:101 victim_receiver_1:CLK 2.2
*END

*D_NET aggressor 36.9213
*CONN
*I aggressor_driver:Q O *D sg13g2_dfrbp_1
*I aggressor_receiver:D I *D sg13g2_dllrq_1
*CAP
1 aggressor_driver:Q 0.104478
2 aggressor:1 0.208956
3 aggressor:2 0.208956
4 aggressor:3 0.208956
5 aggressor:4 0.208956
6 aggressor:5 0.208956
7 aggressor:6 0.208956
8 aggressor:7 0.208956
9 aggressor:8 0.208956
10 aggressor:9 0.208956
11 aggressor:10 0.208956
12 aggressor:11 0.208956
13 aggressor:12 0.208956
14 aggressor:13 0.208956
15 aggressor:14 0.208956
16 aggressor:15 0.208956
17 aggressor:16 0.208956
18 aggressor:17 0.208956
19 aggressor:18 0.208956
20 aggressor:19 0.208956
21 aggressor:20 0.208956
22 aggressor:21 0.208956
23 aggressor:22 0.208956
24 aggressor:23 0.208956
25 aggressor:24 0.208956
26 aggressor:25 0.208956
27 aggressor:26 0.208956
28 aggressor:27 0.208956
29 aggressor:28 0.208956
30 aggressor:29 0.208956
31 aggressor:30 0.208956
32 aggressor:31 0.208956
33 aggressor:32 0.208956
34 aggressor:33 0.208956
35 aggressor:34 0.208956
36 aggressor:35 0.208956
37 aggressor:36 0.208956
38 aggressor:37 0.208956
39 aggressor:38 0.208956
40 aggressor:39 0.208956
41 aggressor:40 0.208956
42 aggressor:41 0.208956
43 aggressor:42 0.208956
44 aggressor:43 0.208956
45 aggressor:44 0.208956
46 aggressor:45 0.208956
47 aggressor:46 0.208956
48 aggressor:47 0.208956
49 aggressor:48 0.208956
50 aggressor:49 0.208956
51 aggressor_receiver:D 0.104478
52 aggressor_driver:Q victim:50 0.264735
53 aggressor:1 victim:49 0.52947
54 aggressor:2 victim:48 0.52947
55 aggressor:3 victim:47 0.52947
56 aggressor:4 victim:46 0.52947
57 aggressor:5 victim:45 0.52947
58 aggressor:6 victim:44 0.52947
59 aggressor:7 victim:43 0.52947
60 aggressor:8 victim:42 0.52947
61 aggressor:9 victim:41 0.52947
62 aggressor:10 victim:40 0.52947
63 aggressor:11 victim:39 0.52947
64 aggressor:12 victim:38 0.52947
65 aggressor:13 victim:37 0.52947
66 aggressor:14 victim:36 0.52947
67 aggressor:15 victim:35 0.52947
68 aggressor:16 victim:34 0.52947
69 aggressor:17 victim:33 0.52947
70 aggressor:18 victim:32 0.52947
71 aggressor:19 victim:31 0.52947
72 aggressor:20 victim:30 0.52947
73 aggressor:21 victim:29 0.52947
74 aggressor:22 victim:28 0.52947
75 aggressor:23 victim:27 0.52947
76 aggressor:24 victim:26 0.52947
77 aggressor:25 victim:25 0.52947
78 aggressor:26 victim:24 0.52947
79 aggressor:27 victim:23 0.52947
80 aggressor:28 victim:22 0.52947
81 aggressor:29 victim:21 0.52947
82 aggressor:30 victim:20 0.52947
83 aggressor:31 victim:19 0.52947
84 aggressor:32 victim:18 0.52947
85 aggressor:33 victim:17 0.52947
86 aggressor:34 victim:16 0.52947
87 aggressor:35 victim:15 0.52947
88 aggressor:36 victim:14 0.52947
89 aggressor:37 victim:13 0.52947
90 aggressor:38 victim:12 0.52947
91 aggressor:39 victim:11 0.52947
92 aggressor:40 victim:10 0.52947
93 aggressor:41 victim:9 0.52947
94 aggressor:42 victim:8 0.52947
95 aggressor:43 victim:7 0.52947
96 aggressor:44 victim:6 0.52947
97 aggressor:45 victim:5 0.52947
98 aggressor:46 victim:4 0.52947
99 aggressor:47 victim:3 0.52947
100 aggressor:48 victim:2 0.52947
101 aggressor:49 victim:1 0.52947
102 aggressor_receiver:D victim_driver:Q 0.264735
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
50 aggressor:49 aggressor_receiver:D 2.2
*END
