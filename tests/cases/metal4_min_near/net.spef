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

*D_NET victim 79.7912
*CONN
*I victim_driver:Q O *D sg13g2_dfrbp_1
*I victim_receiver_1:GATE I *D sg13g2_dlhq_1
*I victim_receiver_2:GATE I *D sg13g2_dlhq_1
*I victim_receiver_3:GATE I *D sg13g2_dlhq_1
*CAP
1 victim_driver:Q 0.0789202
2 victim:1 0.15784
3 victim:2 0.15784
4 victim:3 0.15784
5 victim:4 0.15784
6 victim:5 0.15784
7 victim:6 0.15784
8 victim:7 0.15784
9 victim:8 0.15784
10 victim:9 0.15784
11 victim:10 0.15784
12 victim:11 0.15784
13 victim:12 0.15784
14 victim:13 0.15784
15 victim:14 0.15784
16 victim:15 0.15784
17 victim:16 0.15784
18 victim:17 0.15784
19 victim:18 0.15784
20 victim:19 0.15784
21 victim:20 0.15784
22 victim:21 0.15784
23 victim:22 0.15784
24 victim:23 0.15784
25 victim:24 0.15784
26 victim:25 0.15784
27 victim:26 0.15784
28 victim:27 0.15784
29 victim:28 0.15784
30 victim:29 0.15784
31 victim:30 0.15784
32 victim:31 0.15784
33 victim:32 0.15784
34 victim:33 0.15784
35 victim:34 0.15784
36 victim:35 0.15784
37 victim:36 0.15784
38 victim:37 0.15784
39 victim:38 0.15784
40 victim:39 0.15784
41 victim:40 0.15784
42 victim:41 0.15784
43 victim:42 0.15784
44 victim:43 0.15784
45 victim:44 0.15784
46 victim:45 0.15784
47 victim:46 0.15784
48 victim:47 0.378698
49 victim:48 0.299778
50 victim:49 0.299778
51 victim:50 0.299778
52 victim:51 0.299778
53 victim:52 0.299778
54 victim:53 0.299778
55 victim:54 0.299778
56 victim:55 0.299778
57 victim:56 0.299778
58 victim:57 0.299778
59 victim:58 0.299778
60 victim:59 0.299778
61 victim:60 0.299778
62 victim:61 0.449667
63 victim:62 0.299778
64 victim:63 0.299778
65 victim:64 0.299778
66 victim:65 0.299778
67 victim:66 0.299778
68 victim:67 0.299778
69 victim:68 0.299778
70 victim:69 0.299778
71 victim:70 0.299778
72 victim:71 0.299778
73 victim:72 0.299778
74 victim:73 0.299778
75 victim:74 0.299778
76 victim:75 0.299778
77 victim:76 0.299778
78 victim:77 0.299778
79 victim:78 0.299778
80 victim:79 0.299778
81 victim:80 0.299778
82 victim:81 0.299778
83 victim:82 0.299778
84 victim:83 0.299778
85 victim:84 0.299778
86 victim:85 0.299778
87 victim:86 0.299778
88 victim:87 0.299778
89 victim:88 0.299778
90 victim:89 0.299778
91 victim:90 0.299778
92 victim:91 0.299778
93 victim:92 0.299778
94 victim:93 0.299778
95 victim_receiver_3:GATE 0.149889
96 victim:95 0.299778
97 victim:96 0.299778
98 victim:97 0.299778
99 victim:98 0.299778
100 victim:99 0.299778
101 victim_receiver_1:GATE 0.149889
102 victim:100 0.299778
103 victim:101 0.299778
104 victim:102 0.299778
105 victim:103 0.299778
106 victim:104 0.299778
107 victim:105 0.299778
108 victim_receiver_2:GATE 0.149889
109 victim:47 aggressor_driver:Q 0.578575
110 victim:46 aggressor:1 1.15715
111 victim:45 aggressor:2 1.15715
112 victim:44 aggressor:3 1.15715
113 victim:43 aggressor:4 1.15715
114 victim:42 aggressor:5 1.15715
115 victim:41 aggressor:6 1.15715
116 victim:40 aggressor:7 1.15715
117 victim:39 aggressor:8 1.15715
118 victim:38 aggressor:9 1.15715
119 victim:37 aggressor:10 1.15715
120 victim:36 aggressor:11 1.15715
121 victim:35 aggressor:12 1.15715
122 victim:34 aggressor:13 1.15715
123 victim:33 aggressor:14 1.15715
124 victim:32 aggressor:15 1.15715
125 victim:31 aggressor:16 1.15715
126 victim:30 aggressor:17 1.15715
127 victim:29 aggressor:18 1.15715
128 victim:28 aggressor:19 1.15715
129 victim:27 aggressor:20 1.15715
130 victim:26 aggressor:21 1.15715
131 victim:25 aggressor:22 1.15715
132 victim:24 aggressor:23 1.15715
133 victim:23 aggressor:24 1.15715
134 victim:22 aggressor:25 1.15715
135 victim:21 aggressor:26 1.15715
136 victim:20 aggressor:27 1.15715
137 victim:19 aggressor:28 1.15715
138 victim:18 aggressor:29 1.15715
139 victim:17 aggressor:30 1.15715
140 victim:16 aggressor:31 1.15715
141 victim:15 aggressor:32 1.15715
142 victim:14 aggressor:33 1.15715
143 victim:13 aggressor:34 1.15715
144 victim:12 aggressor:35 1.15715
145 victim:11 aggressor:36 1.15715
146 victim:10 aggressor:37 1.15715
147 victim:9 aggressor:38 1.15715
148 victim:8 aggressor:39 1.15715
149 victim:7 aggressor:40 1.15715
150 victim:6 aggressor:41 1.15715
151 victim:5 aggressor:42 1.15715
152 victim:4 aggressor:43 1.15715
153 victim:3 aggressor:44 1.15715
154 victim:2 aggressor:45 1.15715
155 victim:1 aggressor:46 1.15715
156 victim_driver:Q aggressor_receiver:D 0.578575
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
94 victim:93 victim_receiver_3:GATE 2.2
95 victim:47 victim:95 2.2
96 victim:95 victim:96 2.2
97 victim:96 victim:97 2.2
98 victim:97 victim:98 2.2
99 victim:98 victim:99 2.2
100 victim:99 victim_receiver_1:GATE 2.2
101 victim:61 victim:100 2.2
102 victim:100 victim:101 2.2
103 victim:101 victim:102 2.2
104 victim:102 victim:103 2.2
105 victim:103 victim:104 2.2
106 victim:104 victim:105 2.2
107 victim:105 victim_receiver_2:GATE 2.2
*END

*D_NET aggressor 61.8045
*CONN
*I aggressor_driver:Q O *D sg13g2_dfrbp_2
*I aggressor_receiver:D I *D sg13g2_dlhq_1
*CAP
1 aggressor_driver:Q 0.0789202
2 aggressor:1 0.15784
3 aggressor:2 0.15784
4 aggressor:3 0.15784
5 aggressor:4 0.15784
6 aggressor:5 0.15784
7 aggressor:6 0.15784
8 aggressor:7 0.15784
9 aggressor:8 0.15784
10 aggressor:9 0.15784
11 aggressor:10 0.15784
12 aggressor:11 0.15784
13 aggressor:12 0.15784
14 aggressor:13 0.15784
15 aggressor:14 0.15784
16 aggressor:15 0.15784
17 aggressor:16 0.15784
18 aggressor:17 0.15784
19 aggressor:18 0.15784
20 aggressor:19 0.15784
21 aggressor:20 0.15784
22 aggressor:21 0.15784
23 aggressor:22 0.15784
24 aggressor:23 0.15784
25 aggressor:24 0.15784
26 aggressor:25 0.15784
27 aggressor:26 0.15784
28 aggressor:27 0.15784
29 aggressor:28 0.15784
30 aggressor:29 0.15784
31 aggressor:30 0.15784
32 aggressor:31 0.15784
33 aggressor:32 0.15784
34 aggressor:33 0.15784
35 aggressor:34 0.15784
36 aggressor:35 0.15784
37 aggressor:36 0.15784
38 aggressor:37 0.15784
39 aggressor:38 0.15784
40 aggressor:39 0.15784
41 aggressor:40 0.15784
42 aggressor:41 0.15784
43 aggressor:42 0.15784
44 aggressor:43 0.15784
45 aggressor:44 0.15784
46 aggressor:45 0.15784
47 aggressor:46 0.15784
48 aggressor_receiver:D 0.0789202
49 aggressor_driver:Q victim:47 0.578575
50 aggressor:1 victim:46 1.15715
51 aggressor:2 victim:45 1.15715
52 aggressor:3 victim:44 1.15715
53 aggressor:4 victim:43 1.15715
54 aggressor:5 victim:42 1.15715
55 aggressor:6 victim:41 1.15715
56 aggressor:7 victim:40 1.15715
57 aggressor:8 victim:39 1.15715
58 aggressor:9 victim:38 1.15715
59 aggressor:10 victim:37 1.15715
60 aggressor:11 victim:36 1.15715
61 aggressor:12 victim:35 1.15715
62 aggressor:13 victim:34 1.15715
63 aggressor:14 victim:33 1.15715
64 aggressor:15 victim:32 1.15715
65 aggressor:16 victim:31 1.15715
66 aggressor:17 victim:30 1.15715
67 aggressor:18 victim:29 1.15715
68 aggressor:19 victim:28 1.15715
69 aggressor:20 victim:27 1.15715
70 aggressor:21 victim:26 1.15715
71 aggressor:22 victim:25 1.15715
72 aggressor:23 victim:24 1.15715
73 aggressor:24 victim:23 1.15715
74 aggressor:25 victim:22 1.15715
75 aggressor:26 victim:21 1.15715
76 aggressor:27 victim:20 1.15715
77 aggressor:28 victim:19 1.15715
78 aggressor:29 victim:18 1.15715
79 aggressor:30 victim:17 1.15715
80 aggressor:31 victim:16 1.15715
81 aggressor:32 victim:15 1.15715
82 aggressor:33 victim:14 1.15715
83 aggressor:34 victim:13 1.15715
84 aggressor:35 victim:12 1.15715
85 aggressor:36 victim:11 1.15715
86 aggressor:37 victim:10 1.15715
87 aggressor:38 victim:9 1.15715
88 aggressor:39 victim:8 1.15715
89 aggressor:40 victim:7 1.15715
90 aggressor:41 victim:6 1.15715
91 aggressor:42 victim:5 1.15715
92 aggressor:43 victim:4 1.15715
93 aggressor:44 victim:3 1.15715
94 aggressor:45 victim:2 1.15715
95 aggressor:46 victim:1 1.15715
96 aggressor_receiver:D victim_driver:Q 0.578575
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
47 aggressor:46 aggressor_receiver:D 2.2
*END
