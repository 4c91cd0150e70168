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

*D_NET victim 78.0815
*CONN
*I victim_driver:Q O *D sg13g2_dlhq_1
*I victim_receiver_1:GATE I *D sg13g2_dlhq_1
*I victim_receiver_2:D I *D sg13g2_dlhq_1
*I victim_receiver_3:D I *D sg13g2_dlhq_1
*CAP
1 victim_driver:Q 0.0750085
2 victim:1 0.150017
3 victim:2 0.150017
4 victim:3 0.150017
5 victim:4 0.150017
6 victim:5 0.150017
7 victim:6 0.150017
8 victim:7 0.150017
9 victim:8 0.150017
10 victim:9 0.150017
11 victim:10 0.150017
12 victim:11 0.150017
13 victim:12 0.150017
14 victim:13 0.150017
15 victim:14 0.150017
16 victim:15 0.150017
17 victim:16 0.150017
18 victim:17 0.150017
19 victim:18 0.150017
20 victim:19 0.150017
21 victim:20 0.150017
22 victim:21 0.150017
23 victim:22 0.150017
24 victim:23 0.150017
25 victim:24 0.150017
26 victim:25 0.150017
27 victim:26 0.150017
28 victim:27 0.150017
29 victim:28 0.150017
30 victim:29 0.150017
31 victim:30 0.150017
32 victim:31 0.150017
33 victim:32 0.150017
34 victim:33 0.150017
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
50 victim:49 0.150017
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
67 victim:66 0.150017
68 victim:67 0.150017
69 victim:68 0.150017
70 victim:69 0.150017
71 victim:70 0.29122
72 victim:71 0.150017
73 victim:72 0.150017
74 victim:73 0.216211
75 victim:74 0.282406
76 victim:75 0.282406
77 victim:76 0.282406
78 victim:77 0.282406
79 victim:78 0.282406
80 victim:79 0.282406
81 victim:80 0.282406
82 victim:81 0.282406
83 victim:82 0.282406
84 victim:83 0.282406
85 victim:84 0.282406
86 victim:85 0.282406
87 victim:86 0.282406
88 victim:87 0.282406
89 victim:88 0.282406
90 victim:89 0.282406
91 victim:90 0.282406
92 victim:91 0.282406
93 victim:92 0.282406
94 victim:93 0.423609
95 victim:94 0.282406
96 victim:95 0.282406
97 victim:96 0.282406
98 victim:97 0.282406
99 victim:98 0.282406
100 victim:99 0.282406
101 victim:100 0.282406
102 victim:101 0.282406
103 victim:102 0.282406
104 victim:103 0.282406
105 victim:104 0.282406
106 victim:105 0.282406
107 victim:106 0.282406
108 victim:107 0.282406
109 victim:108 0.282406
110 victim:109 0.282406
111 victim:110 0.282406
112 victim:111 0.282406
113 victim:112 0.282406
114 victim:113 0.282406
115 victim:114 0.282406
116 victim:115 0.282406
117 victim:116 0.282406
118 victim:117 0.282406
119 victim:118 0.282406
120 victim:119 0.282406
121 victim:120 0.282406
122 victim:121 0.282406
123 victim:122 0.282406
124 victim:123 0.282406
125 victim:124 0.282406
126 victim:125 0.282406
127 victim:126 0.282406
128 victim:127 0.282406
129 victim:128 0.282406
130 victim:129 0.282406
131 victim:130 0.282406
132 victim:131 0.282406
133 victim:132 0.282406
134 victim:133 0.282406
135 victim:134 0.282406
136 victim:135 0.282406
137 victim:136 0.282406
138 victim:137 0.282406
139 victim:138 0.282406
140 victim:139 0.282406
141 victim:140 0.282406
142 victim:141 0.282406
143 victim:142 0.282406
144 victim:143 0.282406
145 victim:144 0.282406
146 victim:145 0.282406
147 victim_receiver_3:D 0.141203
148 victim:147 0.282406
149 victim:148 0.282406
150 victim:149 0.282406
151 victim_receiver_1:GATE 0.141203
152 victim:150 0.282406
153 victim:151 0.282406
154 victim:152 0.282406
155 victim:153 0.282406
156 victim_receiver_2:D 0.141203
157 victim_driver:Q aggressor_driver:Q 0.301185
158 victim:1 aggressor:1 0.60237
159 victim:2 aggressor:2 0.60237
160 victim:3 aggressor:3 0.60237
161 victim:4 aggressor:4 0.60237
162 victim:5 aggressor:5 0.60237
163 victim:6 aggressor:6 0.60237
164 victim:7 aggressor:7 0.60237
165 victim:8 aggressor:8 0.60237
166 victim:9 aggressor:9 0.60237
167 victim:10 aggressor:10 0.60237
168 victim:11 aggressor:11 0.60237
169 victim:12 aggressor:12 0.60237
170 victim:13 aggressor:13 0.60237
171 victim:14 aggressor:14 0.60237
172 victim:15 aggressor:15 0.60237
173 victim:16 aggressor:16 0.60237
174 victim:17 aggressor:17 0.60237
175 victim:18 aggressor:18 0.60237
176 victim:19 aggressor:19 0.60237
177 victim:20 aggressor:20 0.60237
178 victim:21 aggressor:21 0.60237
179 victim:22 aggressor:22 0.60237
180 victim:23 aggressor:23 0.60237
181 victim:24 aggressor:24 0.60237
182 victim:25 aggressor:25 0.60237
183 victim:26 aggressor:26 0.60237
184 victim:27 aggressor:27 0.60237
185 victim:28 aggressor:28 0.60237
186 victim:29 aggressor:29 0.60237
187 victim:30 aggressor:30 0.60237
188 victim:31 aggressor:31 0.60237
189 victim:32 aggressor:32 0.60237
190 victim:33 aggressor:33 0.60237
191 victim:34 aggressor:34 0.60237
192 victim:35 aggressor:35 0.60237
193 victim:36 aggressor:36 0.60237
194 victim:37 aggressor:37 0.60237
195 victim:38 aggressor:38 0.60237
196 victim:39 aggressor:39 0.60237
197 victim:40 aggressor:40 0.60237
198 victim:41 aggressor:41 0.60237
199 victim:42 aggressor:42 0.60237
200 victim:43 aggressor:43 0.60237
201 victim:44 aggressor:44 0.60237
202 victim:45 aggressor:45 0.60237
203 victim:46 aggressor:46 0.60237
204 victim:47 aggressor:47 0.60237
205 victim:48 aggressor:48 0.60237
206 victim:49 aggressor:49 0.60237
207 victim:50 aggressor:50 0.60237
208 victim:51 aggressor:51 0.60237
209 victim:52 aggressor:52 0.60237
210 victim:53 aggressor:53 0.60237
211 victim:54 aggressor:54 0.60237
212 victim:55 aggressor:55 0.60237
213 victim:56 aggressor:56 0.60237
214 victim:57 aggressor:57 0.60237
215 victim:58 aggressor:58 0.60237
216 victim:59 aggressor:59 0.60237
217 victim:60 aggressor:60 0.60237
218 victim:61 aggressor:61 0.60237
219 victim:62 aggressor:62 0.60237
220 victim:63 aggressor:63 0.60237
221 victim:64 aggressor:64 0.60237
222 victim:65 aggressor:65 0.60237
223 victim:66 aggressor:66 0.60237
224 victim:67 aggressor:67 0.60237
225 victim:68 aggressor:68 0.60237
226 victim:69 aggressor:69 0.60237
227 victim:70 aggressor:70 0.60237
228 victim:71 aggressor:71 0.60237
229 victim:72 aggressor:72 0.60237
230 victim:73 aggressor_receiver:D 0.301185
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
146 victim:145 victim_receiver_3:D 2.2
147 victim:70 victim:147 2.2
148 victim:147 victim:148 2.2
149 victim:148 victim:149 2.2
150 victim:149 victim_receiver_1:GATE 2.2
151 victim:93 victim:150 2.2
152 victim:150 victim:151 2.2
153 victim:151 victim:152 2.2
154 victim:152 victim:153 2.2
155 victim:153 victim_receiver_2:D 2.2
*END

*D_NET aggressor 54.9242
*CONN
*I aggressor_driver:Q O *D sg13g2_dllrq_1
*I aggressor_receiver:D I *D sg13g2_dfrbp_1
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
34 aggressor:33 0.150017
35 aggressor:34 0.150017
36 aggressor:35 0.150017
37 aggressor:36 0.150017
38 aggressor:37 0.150017
39 aggressor:38 0.150017
40 aggressor:39 0.150017
41 aggressor:40 0.150017
42 aggressor:41 0.150017
43 aggressor:42 0.150017
44 aggressor:43 0.150017
45 aggressor:44 0.150017
46 aggressor:45 0.150017
47 aggressor:46 0.150017
48 aggressor:47 0.150017
49 aggressor:48 0.150017
50 aggressor:49 0.150017
51 aggressor:50 0.150017
52 aggressor:51 0.150017
53 aggressor:52 0.150017
54 aggressor:53 0.150017
55 aggressor:54 0.150017
56 aggressor:55 0.150017
57 aggressor:56 0.150017
58 aggressor:57 0.150017
59 aggressor:58 0.150017
60 aggressor:59 0.150017
61 aggressor:60 0.150017
62 aggressor:61 0.150017
63 aggressor:62 0.150017
64 aggressor:63 0.150017
65 aggressor:64 0.150017
66 aggressor:65 0.150017
67 aggressor:66 0.150017
68 aggressor:67 0.150017
69 aggressor:68 0.150017
70 aggressor:69 0.150017
71 aggressor:70 0.150017
72 aggressor:71 0.150017
73 aggressor:72 0.150017
74 aggressor_receiver:D 0.0750085
75 aggressor_driver:Q victim_driver:Q 0.301185
76 aggressor:1 victim:1 0.60237
77 aggressor:2 victim:2 0.60237
78 aggressor:3 victim:3 0.60237
79 aggressor:4 victim:4 0.60237
80 aggressor:5 victim:5 0.60237
81 aggressor:6 victim:6 0.60237
82 aggressor:7 victim:7 0.60237
83 aggressor:8 victim:8 0.60237
84 aggressor:9 victim:9 0.60237
85 aggressor:10 victim:10 0.60237
86 aggressor:11 victim:11 0.60237
87 aggressor:12 victim:12 0.60237
88 aggressor:13 victim:13 0.60237
89 aggressor:14 victim:14 0.60237
90 aggressor:15 victim:15 0.60237
91 aggressor:16 victim:16 0.60237
92 aggressor:17 victim:17 0.60237
93 aggressor:18 victim:18 0.60237
94 aggressor:19 victim:19 0.60237
95 aggressor:20 victim:20 0.60237
96 aggressor:21 victim:21 0.60237
97 aggressor:22 victim:22 0.60237
98 aggressor:23 victim:23 0.60237
99 aggressor:24 victim:24 0.60237
100 aggressor:25 victim:25 0.60237
101 aggressor:26 victim:26 0.60237
102 aggressor:27 victim:27 0.60237
103 aggressor:28 victim:28 0.60237
104 aggressor:29 victim:29 0.60237
105 aggressor:30 victim:30 0.60237
106 aggressor:31 victim:31 0.60237
107 aggressor:32 victim:32 0.60237
108 aggressor:33 victim:33 0.60237
109 aggressor:34 victim:34 0.60237
110 aggressor:35 victim:35 0.60237
111 aggressor:36 victim:36 0.60237
112 aggressor:37 victim:37 0.60237
113 aggressor:38 victim:38 0.60237
114 aggressor:39 victim:39 0.60237
115 aggressor:40 victim:40 0.60237
116 aggressor:41 victim:41 0.60237
117 aggressor:42 victim:42 0.60237
118 aggressor:43 victim:43 0.60237
119 aggressor:44 victim:44 0.60237
120 aggressor:45 victim:45 0.60237
121 aggressor:46 victim:46 0.60237
122 aggressor:47 victim:47 0.60237
123 aggressor:48 victim:48 0.60237
124 aggressor:49 victim:49 0.60237
125 aggressor:50 victim:50 0.60237
126 aggressor:51 victim:51 0.60237
127 aggressor:52 victim:52 0.60237
128 aggressor:53 victim:53 0.60237
129 aggressor:54 victim:54 0.60237
130 aggressor:55 victim:55 0.60237
131 aggressor:56 victim:56 0.60237
132 aggressor:57 victim:57 0.60237
133 aggressor:58 victim:58 0.60237
134 aggressor:59 victim:59 0.60237
135 aggressor:60 victim:60 0.60237
136 aggressor:61 victim:61 0.60237
137 aggressor:62 victim:62 0.60237
138 aggressor:63 victim:63 0.60237
139 aggressor:64 victim:64 0.60237
140 aggressor:65 victim:65 0.60237
141 aggressor:66 victim:66 0.60237
142 aggressor:67 victim:67 0.60237
143 aggressor:68 victim:68 0.60237
144 aggressor:69 victim:69 0.60237
145 aggressor:70 victim:70 0.60237
146 aggressor:71 victim:71 0.60237
147 aggressor:72 victim:72 0.60237
148 aggressor_receiver:D victim:73 0.301185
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
73 aggressor:72 aggressor_receiver:D 2.2
*END
