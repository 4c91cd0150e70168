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

*D_NET victim 61.662
*CONN
*I victim_driver:Q O *D sg13g2_sdfbbp_1
*I victim_receiver_1:CLK I *D sg13g2_dfrbp_1
*CAP
1 victim_driver:Q 0.0806541
2 victim:1 0.161308
3 victim:2 0.161308
4 victim:3 0.161308
5 victim:4 0.161308
6 victim:5 0.161308
7 victim:6 0.161308
8 victim:7 0.161308
9 victim:8 0.161308
10 victim:9 0.161308
11 victim:10 0.161308
12 victim:11 0.161308
13 victim:12 0.161308
14 victim:13 0.161308
15 victim:14 0.161308
16 victim:15 0.161308
17 victim:16 0.161308
18 victim:17 0.161308
19 victim:18 0.161308
20 victim:19 0.161308
21 victim:20 0.161308
22 victim:21 0.161308
23 victim:22 0.161308
24 victim:23 0.161308
25 victim:24 0.161308
26 victim:25 0.161308
27 victim:26 0.161308
28 victim:27 0.161308
29 victim:28 0.161308
30 victim:29 0.161308
31 victim:30 0.161308
32 victim:31 0.161308
33 victim:32 0.161308
34 victim:33 0.161308
35 victim:34 0.161308
36 victim:35 0.161308
37 victim:36 0.161308
38 victim:37 0.161308
39 victim:38 0.161308
40 victim:39 0.161308
41 victim:40 0.161308
42 victim:41 0.161308
43 victim:42 0.161308
44 victim:43 0.161308
45 victim:44 0.161308
46 victim:45 0.161308
47 victim:46 0.161308
48 victim:47 0.161308
49 victim:48 0.161308
50 victim:49 0.161308
51 victim:50 0.161308
52 victim:51 0.161308
53 victim:52 0.161308
54 victim:53 0.161308
55 victim:54 0.161308
56 victim:55 0.161308
57 victim:56 0.161308
58 victim:57 0.161308
59 victim:58 0.161308
60 victim:59 0.230543
61 victim:60 0.299778
62 victim:61 0.299778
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
95 victim:94 0.299778
96 victim:95 0.299778
97 victim:96 0.299778
98 victim:97 0.299778
99 victim:98 0.299778
100 victim:99 0.299778
101 victim:100 0.299778
102 victim:101 0.299778
103 victim:102 0.299778
104 victim:103 0.299778
105 victim:104 0.299778
106 victim:105 0.299778
107 victim:106 0.299778
108 victim:107 0.299778
109 victim:108 0.299778
110 victim:109 0.299778
111 victim:110 0.299778
112 victim:111 0.299778
113 victim:112 0.299778
114 victim:113 0.299778
115 victim:114 0.299778
116 victim:115 0.299778
117 victim:116 0.299778
118 victim:117 0.299778
119 victim_receiver_1:CLK 0.149889
120 victim_driver:Q aggressor_driver:Q 0.292017
121 victim:1 aggressor:1 0.584033
122 victim:2 aggressor:2 0.584033
123 victim:3 aggressor:3 0.584033
124 victim:4 aggressor:4 0.584033
125 victim:5 aggressor:5 0.584033
126 victim:6 aggressor:6 0.584033
127 victim:7 aggressor:7 0.584033
128 victim:8 aggressor:8 0.584033
129 victim:9 aggressor:9 0.584033
130 victim:10 aggressor:10 0.584033
131 victim:11 aggressor:11 0.584033
132 victim:12 aggressor:12 0.584033
133 victim:13 aggressor:13 0.584033
134 victim:14 aggressor:14 0.584033
135 victim:15 aggressor:15 0.584033
136 victim:16 aggressor:16 0.584033
137 victim:17 aggressor:17 0.584033
138 victim:18 aggressor:18 0.584033
139 victim:19 aggressor:19 0.584033
140 victim:20 aggressor:20 0.584033
141 victim:21 aggressor:21 0.584033
142 victim:22 aggressor:22 0.584033
143 victim:23 aggressor:23 0.584033
144 victim:24 aggressor:24 0.584033
145 victim:25 aggressor:25 0.584033
146 victim:26 aggressor:26 0.584033
147 victim:27 aggressor:27 0.584033
148 victim:28 aggressor:28 0.584033
149 victim:29 aggressor:29 0.584033
150 victim:30 aggressor:30 0.584033
151 victim:31 aggressor:31 0.584033
152 victim:32 aggressor:32 0.584033
153 victim:33 aggressor:33 0.584033
154 victim:34 aggressor:34 0.584033
155 victim:35 aggressor:35 0.584033
156 victim:36 aggressor:36 0.584033
157 victim:37 aggressor:37 0.584033
158 victim:38 aggressor:38 0.584033
159 victim:39 aggressor:39 0.584033
160 victim:40 aggressor:40 0.584033
161 victim:41 aggressor:41 0.584033
162 victim:42 aggressor:42 0.584033
163 victim:43 aggressor:43 0.584033
164 victim:44 aggressor:44 0.584033
165 victim:45 aggressor:45 0.584033
166 victim:46 aggressor:46 0.584033
167 victim:47 aggressor:47 0.584033
168 victim:48 aggressor:48 0.584033
169 victim:49 aggressor:49 0.584033
170 victim:50 aggressor:50 0.584033
171 victim:51 aggressor:51 0.584033
172 victim:52 aggressor:52 0.584033
173 victim:53 aggressor:53 0.584033
174 victim:54 aggressor:54 0.584033
175 victim:55 aggressor:55 0.584033
176 victim:56 aggressor:56 0.584033
177 victim:57 aggressor:57 0.584033
178 victim:58 aggressor:58 0.584033
179 victim:59 aggressor_receiver:D 0.292017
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
110 victim:109 victim:110 2.2
111 victim:110 victim:111 2.2
112 victim:111 victim:112 2.2
113 victim:112 victim:113 2.2
114 victim:113 victim:114 2.2
115 victim:114 victim:115 2.2
116 victim:115 victim:116 2.2
117 victim:116 victim:117 2.2
118 victim:117 victim_receiver_1:CLK 2.2
*END

*D_NET aggressor 43.9751
*CONN
*I aggressor_driver:Q O *D sg13g2_dfrbp_1
*I aggressor_receiver:D I *D sg13g2_dfrbp_2
*CAP
1 aggressor_driver:Q 0.0806541
2 aggressor:1 0.161308
3 aggressor:2 0.161308
4 aggressor:3 0.161308
5 aggressor:4 0.161308
6 aggressor:5 0.161308
7 aggressor:6 0.161308
8 aggressor:7 0.161308
9 aggressor:8 0.161308
10 aggressor:9 0.161308
11 aggressor:10 0.161308
12 aggressor:11 0.161308
13 aggressor:12 0.161308
14 aggressor:13 0.161308
15 aggressor:14 0.161308
16 aggressor:15 0.161308
17 aggressor:16 0.161308
18 aggressor:17 0.161308
19 aggressor:18 0.161308
20 aggressor:19 0.161308
21 aggressor:20 0.161308
22 aggressor:21 0.161308
23 aggressor:22 0.161308
24 aggressor:23 0.161308
25 aggressor:24 0.161308
26 aggressor:25 0.161308
27 aggressor:26 0.161308
28 aggressor:27 0.161308
29 aggressor:28 0.161308
30 aggressor:29 0.161308
31 aggressor:30 0.161308
32 aggressor:31 0.161308
33 aggressor:32 0.161308
34 aggressor:33 0.161308
35 aggressor:34 0.161308
36 aggressor:35 0.161308
37 aggressor:36 0.161308
38 aggressor:37 0.161308
39 aggressor:38 0.161308
40 aggressor:39 0.161308
41 aggressor:40 0.161308
42 aggressor:41 0.161308
43 aggressor:42 0.161308
44 aggressor:43 0.161308
45 aggressor:44 0.161308
46 aggressor:45 0.161308
47 aggressor:46 0.161308
48 aggressor:47 0.161308
49 aggressor:48 0.161308
50 aggressor:49 0.161308
51 aggressor:50 0.161308
52 aggressor:51 0.161308
53 aggressor:52 0.161308
54 aggressor:53 0.161308
55 aggressor:54 0.161308
56 aggressor:55 0.161308
57 aggressor:56 0.161308
58 aggressor:57 0.161308
59 aggressor:58 0.161308
60 aggressor_receiver:D 0.0806541
61 aggressor_driver:Q victim_driver:Q 0.292017
62 aggressor:1 victim:1 0.584033
63 aggressor:2 victim:2 0.584033
64 aggressor:3 victim:3 0.584033
65 aggressor:4 victim:4 0.584033
66 aggressor:5 victim:5 0.584033
67 aggressor:6 victim:6 0.584033
68 aggressor:7 victim:7 0.584033
69 aggressor:8 victim:8 0.584033
70 aggressor:9 victim:9 0.584033
71 aggressor:10 victim:10 0.584033
72 aggressor:11 victim:11 0.584033
73 aggressor:12 victim:12 0.584033
74 aggressor:13 victim:13 0.584033
75 aggressor:14 victim:14 0.584033
76 aggressor:15 victim:15 0.584033
77 aggressor:16 victim:16 0.584033
78 aggressor:17 victim:17 0.584033
79 aggressor:18 victim:18 0.584033
80 aggressor:19 victim:19 0.584033
81 aggressor:20 victim:20 0.584033
82 aggressor:21 victim:21 0.584033
83 aggressor:22 victim:22 0.584033
84 aggressor:23 victim:23 0.584033
85 aggressor:24 victim:24 0.584033
86 aggressor:25 victim:25 0.584033
87 aggressor:26 victim:26 0.584033
88 aggressor:27 victim:27 0.584033
89 aggressor:28 victim:28 0.584033
90 aggressor:29 victim:29 0.584033
91 aggressor:30 victim:30 0.584033
92 aggressor:31 victim:31 0.584033
93 aggressor:32 victim:32 0.584033
94 aggressor:33 victim:33 0.584033
95 aggressor:34 victim:34 0.584033
96 aggressor:35 victim:35 0.584033
97 aggressor:36 victim:36 0.584033
98 aggressor:37 victim:37 0.584033
99 aggressor:38 victim:38 0.584033
100 aggressor:39 victim:39 0.584033
101 aggressor:40 victim:40 0.584033
102 aggressor:41 victim:41 0.584033
103 aggressor:42 victim:42 0.584033
104 aggressor:43 victim:43 0.584033
105 aggressor:44 victim:44 0.584033
106 aggressor:45 victim:45 0.584033
107 aggressor:46 victim:46 0.584033
108 aggressor:47 victim:47 0.584033
109 aggressor:48 victim:48 0.584033
110 aggressor:49 victim:49 0.584033
111 aggressor:50 victim:50 0.584033
112 aggressor:51 victim:51 0.584033
113 aggressor:52 victim:52 0.584033
114 aggressor:53 victim:53 0.584033
115 aggressor:54 victim:54 0.584033
116 aggressor:55 victim:55 0.584033
117 aggressor:56 victim:56 0.584033
118 aggressor:57 victim:57 0.584033
119 aggressor:58 victim:58 0.584033
120 aggressor_receiver:D victim:59 0.292017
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
55 aggressor:54 aggressor:55 2.2
56 aggressor:55 aggressor:56 2.2
57 aggressor:56 aggressor:57 2.2
58 aggressor:57 aggressor:58 2.2
59 aggressor:58 aggressor_receiver:D 2.2
*END
