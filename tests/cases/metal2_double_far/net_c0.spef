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

*D_NET victim 51.1853
*CONN
*I victim_driver:Q O *D sg13g2_dllrq_1
*I victim_receiver_1:SCE I *D sg13g2_sdfbbp_1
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
90 victim:89 0.287558
91 victim:90 0.208956
92 victim:91 0.208956
93 victim:92 0.208956
94 victim:93 0.208956
95 victim:94 0.208956
96 victim:95 0.208956
97 victim:96 0.208956
98 victim:97 0.208956
99 victim:98 0.208956
100 victim:99 0.208956
101 victim:100 0.208956
102 victim:101 0.208956
103 victim:102 0.208956
104 victim:103 0.208956
105 victim:104 0.208956
106 victim:105 0.208956
107 victim:106 0.208956
108 victim:107 0.208956
109 victim:108 0.208956
110 victim:109 0.208956
111 victim:110 0.208956
112 victim:111 0.208956
113 victim:112 0.208956
114 victim:113 0.208956
115 victim:114 0.208956
116 victim:115 0.208956
117 victim:116 0.208956
118 victim:117 0.208956
119 victim:118 0.208956
120 victim:119 0.208956
121 victim:120 0.208956
122 victim:121 0.208956
123 victim:122 0.208956
124 victim:123 0.208956
125 victim:124 0.208956
126 victim:125 0.208956
127 victim:126 0.208956
128 victim:127 0.208956
129 victim:128 0.208956
130 victim:129 0.208956
131 victim:130 0.208956
132 victim:131 0.208956
133 victim:132 0.208956
134 victim:133 0.208956
135 victim:134 0.208956
136 victim:135 0.208956
137 victim:136 0.208956
138 victim:137 0.208956
139 victim:138 0.208956
140 victim:139 0.208956
141 victim:140 0.208956
142 victim:141 0.208956
143 victim:142 0.208956
144 victim:143 0.208956
145 victim:144 0.208956
146 victim:145 0.208956
147 victim:146 0.208956
148 victim:147 0.208956
149 victim:148 0.208956
150 victim:149 0.208956
151 victim:150 0.208956
152 victim:151 0.208956
153 victim:152 0.208956
154 victim:153 0.208956
155 victim:154 0.208956
156 victim:155 0.208956
157 victim:156 0.208956
158 victim:157 0.208956
159 victim:158 0.208956
160 victim:159 0.208956
161 victim:160 0.208956
162 victim:161 0.208956
163 victim:162 0.208956
164 victim:163 0.208956
165 victim:164 0.208956
166 victim:165 0.208956
167 victim:166 0.208956
168 victim:167 0.208956
169 victim:168 0.208956
170 victim:169 0.208956
171 victim:170 0.208956
172 victim:171 0.208956
173 victim:172 0.208956
174 victim:173 0.208956
175 victim:174 0.208956
176 victim:175 0.208956
177 victim:176 0.208956
178 victim:177 0.208956
179 victim_receiver_1:SCE 0.104478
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
118 victim:117 victim:118 2.2
119 victim:118 victim:119 2.2
120 victim:119 victim:120 2.2
121 victim:120 victim:121 2.2
122 victim:121 victim:122 2.2
123 victim:122 victim:123 2.2
124 victim:123 victim:124 2.2
125 victim:124 victim:125 2.2
126 victim:125 victim:126 2.2
127 victim:126 victim:127 2.2
128 victim:127 victim:128 2.2
129 victim:128 victim:129 2.2
130 victim:129 victim:130 2.2
131 victim:130 victim:131 2.2
132 victim:131 victim:132 2.2
133 victim:132 victim:133 2.2
134 victim:133 victim:134 2.2
135 victim:134 victim:135 2.2
136 victim:135 victim:136 2.2
137 victim:136 victim:137 2.2
138 victim:137 victim:138 2.2
139 victim:138 victim:139 2.2
140 victim:139 victim:140 2.2
141 victim:140 victim:141 2.2
142 victim:141 victim:142 2.2
143 victim:142 victim:143 2.2
144 victim:143 victim:144 2.2
145 victim:144 victim:145 2.2
146 victim:145 victim:146 2.2
147 victim:146 victim:147 2.2
148 victim:147 victim:148 2.2
149 victim:148 victim:149 2.2
150 victim:149 victim:150 2.2
151 victim:150 victim:151 2.2
152 victim:151 victim:152 2.2
153 victim:152 victim:153 2.2
154 victim:153 victim:154 2.2
155 victim:154 victim:155 2.2
156 victim:155 victim:156 2.2
157 victim:156 victim:157 2.2
158 victim:157 victim:158 2.2
159 victim:158 victim:159 2.2
160 victim:159 victim:160 2.2
161 victim:160 victim:161 2.2
162 victim:161 victim:162 2.2
163 victim:162 victim:163 2.2
164 victim:163 victim:164 2.2
165 victim:164 victim:165 2.2
166 victim:165 victim:166 2.2
167 victim:166 victim:167 2.2
168 victim:167 victim:168 2.2
169 victim:168 victim:169 2.2
170 victim:169 victim:170 2.2
171 victim:170 victim:171 2.2
172 victim:171 victim:172 2.2
173 victim:172 victim:173 2.2
174 victim:173 victim:174 2.2
175 victim:174 victim:175 2.2
176 victim:175 victim:176 2.2
177 victim:176 victim:177 2.2
178 victim:177 victim_receiver_1:SCE 2.2
*END

*D_NET aggressor 18.597
*CONN
*I aggressor_driver:Q O *D sg13g2_dlhq_1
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
51 aggressor:50 0.208956
52 aggressor:51 0.208956
53 aggressor:52 0.208956
54 aggressor:53 0.208956
55 aggressor:54 0.208956
56 aggressor:55 0.208956
57 aggressor:56 0.208956
58 aggressor:57 0.208956
59 aggressor:58 0.208956
60 aggressor:59 0.208956
61 aggressor:60 0.208956
62 aggressor:61 0.208956
63 aggressor:62 0.208956
64 aggressor:63 0.208956
65 aggressor:64 0.208956
66 aggressor:65 0.208956
67 aggressor:66 0.208956
68 aggressor:67 0.208956
69 aggressor:68 0.208956
70 aggressor:69 0.208956
71 aggressor:70 0.208956
72 aggressor:71 0.208956
73 aggressor:72 0.208956
74 aggressor:73 0.208956
75 aggressor:74 0.208956
76 aggressor:75 0.208956
77 aggressor:76 0.208956
78 aggressor:77 0.208956
79 aggressor:78 0.208956
80 aggressor:79 0.208956
81 aggressor:80 0.208956
82 aggressor:81 0.208956
83 aggressor:82 0.208956
84 aggressor:83 0.208956
85 aggressor:84 0.208956
86 aggressor:85 0.208956
87 aggressor:86 0.208956
88 aggressor:87 0.208956
89 aggressor:88 0.208956
90 aggressor_receiver:D 0.104478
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
89 aggressor:88 aggressor_receiver:D 2.2
*END
