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

*D_NET victim 62.6668
*CONN
*I victim_driver:Q O *D sg13g2_dllrq_1
*I victim_receiver_1:GATE I *D sg13g2_dlhq_1
*CAP
1 victim_driver:Q 0.0893873
2 victim:1 0.178775
3 victim:2 0.178775
4 victim:3 0.178775
5 victim:4 0.178775
6 victim:5 0.178775
7 victim:6 0.178775
8 victim:7 0.178775
9 victim:8 0.178775
10 victim:9 0.178775
11 victim:10 0.178775
12 victim:11 0.178775
13 victim:12 0.178775
14 victim:13 0.178775
15 victim:14 0.178775
16 victim:15 0.178775
17 victim:16 0.178775
18 victim:17 0.178775
19 victim:18 0.178775
20 victim:19 0.178775
21 victim:20 0.178775
22 victim:21 0.178775
23 victim:22 0.178775
24 victim:23 0.178775
25 victim:24 0.178775
26 victim:25 0.178775
27 victim:26 0.178775
28 victim:27 0.178775
29 victim:28 0.178775
30 victim:29 0.178775
31 victim:30 0.178775
32 victim:31 0.178775
33 victim:32 0.178775
34 victim:33 0.178775
35 victim:34 0.178775
36 victim:35 0.178775
37 victim:36 0.178775
38 victim:37 0.178775
39 victim:38 0.178775
40 victim:39 0.178775
41 victim:40 0.178775
42 victim:41 0.178775
43 victim:42 0.178775
44 victim:43 0.178775
45 victim:44 0.178775
46 victim:45 0.178775
47 victim:46 0.178775
48 victim:47 0.178775
49 victim:48 0.178775
50 victim:49 0.178775
51 victim:50 0.178775
52 victim:51 0.178775
53 victim:52 0.178775
54 victim:53 0.178775
55 victim:54 0.178775
56 victim:55 0.178775
57 victim:56 0.178775
58 victim:57 0.178775
59 victim:58 0.178775
60 victim:59 0.178775
61 victim:60 0.178775
62 victim:61 0.178775
63 victim:62 0.178775
64 victim:63 0.178775
65 victim:64 0.178775
66 victim:65 0.178775
67 victim:66 0.178775
68 victim:67 0.178775
69 victim:68 0.178775
70 victim:69 0.178775
71 victim:70 0.178775
72 victim:71 0.178775
73 victim:72 0.178775
74 victim:73 0.178775
75 victim:74 0.178775
76 victim:75 0.178775
77 victim:76 0.178775
78 victim:77 0.178775
79 victim:78 0.178775
80 victim:79 0.178775
81 victim:80 0.178775
82 victim:81 0.178775
83 victim:82 0.178775
84 victim:83 0.178775
85 victim:84 0.178775
86 victim:85 0.178775
87 victim:86 0.178775
88 victim:87 0.178775
89 victim:88 0.178775
90 victim:89 0.178775
91 victim:90 0.178775
92 victim:91 0.178775
93 victim_receiver_1:GATE 0.0893873
94 victim_driver:Q aggressor_driver:Q 0.251193
95 victim:1 aggressor:1 0.502387
96 victim:2 aggressor:2 0.502387
97 victim:3 aggressor:3 0.502387
98 victim:4 aggressor:4 0.502387
99 victim:5 aggressor:5 0.502387
100 victim:6 aggressor:6 0.502387
101 victim:7 aggressor:7 0.502387
102 victim:8 aggressor:8 0.502387
103 victim:9 aggressor:9 0.502387
104 victim:10 aggressor:10 0.502387
105 victim:11 aggressor:11 0.502387
106 victim:12 aggressor:12 0.502387
107 victim:13 aggressor:13 0.502387
108 victim:14 aggressor:14 0.502387
109 victim:15 aggressor:15 0.502387
110 victim:16 aggressor:16 0.502387
111 victim:17 aggressor:17 0.502387
112 victim:18 aggressor:18 0.502387
113 victim:19 aggressor:19 0.502387
114 victim:20 aggressor:20 0.502387
115 victim:21 aggressor:21 0.502387
116 victim:22 aggressor:22 0.502387
117 victim:23 aggressor:23 0.502387
118 victim:24 aggressor:24 0.502387
119 victim:25 aggressor:25 0.502387
120 victim:26 aggressor:26 0.502387
121 victim:27 aggressor:27 0.502387
122 victim:28 aggressor:28 0.502387
123 victim:29 aggressor:29 0.502387
124 victim:30 aggressor:30 0.502387
125 victim:31 aggressor:31 0.502387
126 victim:32 aggressor:32 0.502387
127 victim:33 aggressor:33 0.502387
128 victim:34 aggressor:34 0.502387
129 victim:35 aggressor:35 0.502387
130 victim:36 aggressor:36 0.502387
131 victim:37 aggressor:37 0.502387
132 victim:38 aggressor:38 0.502387
133 victim:39 aggressor:39 0.502387
134 victim:40 aggressor:40 0.502387
135 victim:41 aggressor:41 0.502387
136 victim:42 aggressor:42 0.502387
137 victim:43 aggressor:43 0.502387
138 victim:44 aggressor:44 0.502387
139 victim:45 aggressor:45 0.502387
140 victim:46 aggressor:46 0.502387
141 victim:47 aggressor:47 0.502387
142 victim:48 aggressor:48 0.502387
143 victim:49 aggressor:49 0.502387
144 victim:50 aggressor:50 0.502387
145 victim:51 aggressor:51 0.502387
146 victim:52 aggressor:52 0.502387
147 victim:53 aggressor:53 0.502387
148 victim:54 aggressor:54 0.502387
149 victim:55 aggressor:55 0.502387
150 victim:56 aggressor:56 0.502387
151 victim:57 aggressor:57 0.502387
152 victim:58 aggressor:58 0.502387
153 victim:59 aggressor:59 0.502387
154 victim:60 aggressor:60 0.502387
155 victim:61 aggressor:61 0.502387
156 victim:62 aggressor:62 0.502387
157 victim:63 aggressor:63 0.502387
158 victim:64 aggressor:64 0.502387
159 victim:65 aggressor:65 0.502387
160 victim:66 aggressor:66 0.502387
161 victim:67 aggressor:67 0.502387
162 victim:68 aggressor:68 0.502387
163 victim:69 aggressor:69 0.502387
164 victim:70 aggressor:70 0.502387
165 victim:71 aggressor:71 0.502387
166 victim:72 aggressor:72 0.502387
167 victim:73 aggressor:73 0.502387
168 victim:74 aggressor:74 0.502387
169 victim:75 aggressor:75 0.502387
170 victim:76 aggressor:76 0.502387
171 victim:77 aggressor:77 0.502387
172 victim:78 aggressor:78 0.502387
173 victim:79 aggressor:79 0.502387
174 victim:80 aggressor:80 0.502387
175 victim:81 aggressor:81 0.502387
176 victim:82 aggressor:82 0.502387
177 victim:83 aggressor:83 0.502387
178 victim:84 aggressor:84 0.502387
179 victim:85 aggressor:85 0.502387
180 victim:86 aggressor:86 0.502387
181 victim:87 aggressor:87 0.502387
182 victim:88 aggressor:88 0.502387
183 victim:89 aggressor:89 0.502387
184 victim:90 aggressor:90 0.502387
185 victim:91 aggressor:91 0.502387
186 victim_receiver_1:GATE aggressor_receiver:D 0.251193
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
92 victim:91 victim_receiver_1:GATE 2.2
*END

*D_NET aggressor 62.6668
*CONN
*I aggressor_driver:Q O *D sg13g2_dfrbp_2
*I aggressor_receiver:D I *D sg13g2_dlhq_1
*CAP
1 aggressor_driver:Q 0.0893873
2 aggressor:1 0.178775
3 aggressor:2 0.178775
4 aggressor:3 0.178775
5 aggressor:4 0.178775
6 aggressor:5 0.178775
7 aggressor:6 0.178775
8 aggressor:7 0.178775
9 aggressor:8 0.178775
10 aggressor:9 0.178775
11 aggressor:10 0.178775
12 aggressor:11 0.178775
13 aggressor:12 0.178775
14 aggressor:13 0.178775
15 aggressor:14 0.178775
16 aggressor:15 0.178775
17 aggressor:16 0.178775
18 aggressor:17 0.178775
19 aggressor:18 0.178775
20 aggressor:19 0.178775
21 aggressor:20 0.178775
22 aggressor:21 0.178775
23 aggressor:22 0.178775
24 aggressor:23 0.178775
25 aggressor:24 0.178775
26 aggressor:25 0.178775
27 aggressor:26 0.178775
28 aggressor:27 0.178775
29 aggressor:28 0.178775
30 aggressor:29 0.178775
31 aggressor:30 0.178775
32 aggressor:31 0.178775
33 aggressor:32 0.178775
34 aggressor:33 0.178775
35 aggressor:34 0.178775
36 aggressor:35 0.178775
37 aggressor:36 0.178775
38 aggressor:37 0.178775
39 aggressor:38 0.178775
40 aggressor:39 0.178775
41 aggressor:40 0.178775
42 aggressor:41 0.178775
43 aggressor:42 0.178775
44 aggressor:43 0.178775
45 aggressor:44 0.178775
46 aggressor:45 0.178775
47 aggressor:46 0.178775
48 aggressor:47 0.178775
49 aggressor:48 0.178775
50 aggressor:49 0.178775
51 aggressor:50 0.178775
52 aggressor:51 0.178775
53 aggressor:52 0.178775
54 aggressor:53 0.178775
55 aggressor:54 0.178775
56 aggressor:55 0.178775
57 aggressor:56 0.178775
58 aggressor:57 0.178775
59 aggressor:58 0.178775
60 aggressor:59 0.178775
61 aggressor:60 0.178775
62 aggressor:61 0.178775
63 aggressor:62 0.178775
64 aggressor:63 0.178775
65 aggressor:64 0.178775
66 aggressor:65 0.178775
67 aggressor:66 0.178775
68 aggressor:67 0.178775
69 aggressor:68 0.178775
70 aggressor:69 0.178775
71 aggressor:70 0.178775
72 aggressor:71 0.178775
73 aggressor:72 0.178775
74 aggressor:73 0.178775
75 aggressor:74 0.178775
76 aggressor:75 0.178775
77 aggressor:76 0.178775
78 aggressor:77 0.178775
79 aggressor:78 0.178775
80 aggressor:79 0.178775
81 aggressor:80 0.178775
82 aggressor:81 0.178775
83 aggressor:82 0.178775
84 aggressor:83 0.178775
85 aggressor:84 0.178775
86 aggressor:85 0.178775
87 aggressor:86 0.178775
88 aggressor:87 0.178775
89 aggressor:88 0.178775
90 aggressor:89 0.178775
91 aggressor:90 0.178775
92 aggressor:91 0.178775
93 aggressor_receiver:D 0.0893873
94 aggressor_driver:Q victim_driver:Q 0.251193
95 aggressor:1 victim:1 0.502387
96 aggressor:2 victim:2 0.502387
97 aggressor:3 victim:3 0.502387
98 aggressor:4 victim:4 0.502387
99 aggressor:5 victim:5 0.502387
100 aggressor:6 victim:6 0.502387
101 aggressor:7 victim:7 0.502387
102 aggressor:8 victim:8 0.502387
103 aggressor:9 victim:9 0.502387
104 aggressor:10 victim:10 0.502387
105 aggressor:11 victim:11 0.502387
106 aggressor:12 victim:12 0.502387
107 aggressor:13 victim:13 0.502387
108 aggressor:14 victim:14 0.502387
109 aggressor:15 victim:15 0.502387
110 aggressor:16 victim:16 0.502387
111 aggressor:17 victim:17 0.502387
112 aggressor:18 victim:18 0.502387
113 aggressor:19 victim:19 0.502387
114 aggressor:20 victim:20 0.502387
115 aggressor:21 victim:21 0.502387
116 aggressor:22 victim:22 0.502387
117 aggressor:23 victim:23 0.502387
118 aggressor:24 victim:24 0.502387
119 aggressor:25 victim:25 0.502387
120 aggressor:26 victim:26 0.502387
121 aggressor:27 victim:27 0.502387
122 aggressor:28 victim:28 0.502387
123 aggressor:29 victim:29 0.502387
124 aggressor:30 victim:30 0.502387
125 aggressor:31 victim:31 0.502387
126 aggressor:32 victim:32 0.502387
127 aggressor:33 victim:33 0.502387
128 aggressor:34 victim:34 0.502387
129 aggressor:35 victim:35 0.502387
130 aggressor:36 victim:36 0.502387
131 aggressor:37 victim:37 0.502387
132 aggressor:38 victim:38 0.502387
133 aggressor:39 victim:39 0.502387
134 aggressor:40 victim:40 0.502387
135 aggressor:41 victim:41 0.502387
136 aggressor:42 victim:42 0.502387
137 aggressor:43 victim:43 0.502387
138 aggressor:44 victim:44 0.502387
139 aggressor:45 victim:45 0.502387
140 aggressor:46 victim:46 0.502387
141 aggressor:47 victim:47 0.502387
142 aggressor:48 victim:48 0.502387
143 aggressor:49 victim:49 0.502387
144 aggressor:50 victim:50 0.502387
145 aggressor:51 victim:51 0.502387
146 aggressor:52 victim:52 0.502387
147 aggressor:53 victim:53 0.502387
148 aggressor:54 victim:54 0.502387
149 aggressor:55 victim:55 0.502387
150 aggressor:56 victim:56 0.502387
151 aggressor:57 victim:57 0.502387
152 aggressor:58 victim:58 0.502387
153 aggressor:59 victim:59 0.502387
154 aggressor:60 victim:60 0.502387
155 aggressor:61 victim:61 0.502387
156 aggressor:62 victim:62 0.502387
157 aggressor:63 victim:63 0.502387
158 aggressor:64 victim:64 0.502387
159 aggressor:65 victim:65 0.502387
160 aggressor:66 victim:66 0.502387
161 aggressor:67 victim:67 0.502387
162 aggressor:68 victim:68 0.502387
163 aggressor:69 victim:69 0.502387
164 aggressor:70 victim:70 0.502387
165 aggressor:71 victim:71 0.502387
166 aggressor:72 victim:72 0.502387
167 aggressor:73 victim:73 0.502387
168 aggressor:74 victim:74 0.502387
169 aggressor:75 victim:75 0.502387
170 aggressor:76 victim:76 0.502387
171 aggressor:77 victim:77 0.502387
172 aggressor:78 victim:78 0.502387
173 aggressor:79 victim:79 0.502387
174 aggressor:80 victim:80 0.502387
175 aggressor:81 victim:81 0.502387
176 aggressor:82 victim:82 0.502387
177 aggressor:83 victim:83 0.502387
178 aggressor:84 victim:84 0.502387
179 aggressor:85 victim:85 0.502387
180 aggressor:86 victim:86 0.502387
181 aggressor:87 victim:87 0.502387
182 aggressor:88 victim:88 0.502387
183 aggressor:89 victim:89 0.502387
184 aggressor:90 victim:90 0.502387
185 aggressor:91 victim:91 0.502387
186 aggressor_receiver:D victim_receiver_1:GATE 0.251193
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
59 aggressor:58 aggressor:59 2.2
60 aggressor:59 aggressor:60 2.2
61 aggressor:60 aggressor:61 2.2
62 aggressor:61 aggressor:62 2.2
63 aggressor:62 aggressor:63 2.2
64 aggressor:63 aggressor:64 2.2
65 aggressor:64 aggressor:65 2.2
66 aggressor:65 aggressor:66 2.2
67 aggressor:66 aggressor:67 2.2
68 aggressor:67 aggressor:68 2.2
69 aggressor:68 aggressor:69 2.2
70 aggressor:69 aggressor:70 2.2
71 aggressor:70 aggressor:71 2.2
72 aggressor:71 aggressor:72 2.2
73 aggressor:72 aggressor:73 2.2
74 aggressor:73 aggressor:74 2.2
75 aggressor:74 aggressor:75 2.2
76 aggressor:75 aggressor:76 2.2
77 aggressor:76 aggressor:77 2.2
78 aggressor:77 aggressor:78 2.2
79 aggressor:78 aggressor:79 2.2
80 aggressor:79 aggressor:80 2.2
81 aggressor:80 aggressor:81 2.2
82 aggressor:81 aggressor:82 2.2
83 aggressor:82 aggressor:83 2.2
84 aggressor:83 aggressor:84 2.2
85 aggressor:84 aggressor:85 2.2
86 aggressor:85 aggressor:86 2.2
87 aggressor:86 aggressor:87 2.2
88 aggressor:87 aggressor:88 2.2
89 aggressor:88 aggressor:89 2.2
90 aggressor:89 aggressor:90 2.2
91 aggressor:90 aggressor:91 2.2
92 aggressor:91 aggressor_receiver:D 2.2
*END
