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

*D_NET victim 137.785
*CONN
*I victim_driver:Q O *D sg13g2_sdfbbp_1
*I victim_receiver_1:D I *D sg13g2_dfrbp_1
*I victim_receiver_2:GATE I *D sg13g2_dlhq_1
*I victim_receiver_3:GATE I *D sg13g2_dlhq_1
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
34 victim:33 0.282406
35 victim:34 0.282406
36 victim:35 0.282406
37 victim:36 0.282406
38 victim:37 0.282406
39 victim:38 0.282406
40 victim:39 0.282406
41 victim:40 0.282406
42 victim:41 0.282406
43 victim:42 0.282406
44 victim:43 0.282406
45 victim:44 0.282406
46 victim:45 0.282406
47 victim:46 0.282406
48 victim:47 0.282406
49 victim:48 0.423609
50 victim:49 0.282406
51 victim:50 0.282406
52 victim:51 0.282406
53 victim:52 0.282406
54 victim:53 0.282406
55 victim:54 0.282406
56 victim:55 0.282406
57 victim:56 0.282406
58 victim:57 0.282406
59 victim:58 0.282406
60 victim:59 0.282406
61 victim:60 0.282406
62 victim:61 0.282406
63 victim:62 0.282406
64 victim:63 0.282406
65 victim:64 0.282406
66 victim:65 0.282406
67 victim:66 0.282406
68 victim:67 0.282406
69 victim:68 0.282406
70 victim:69 0.282406
71 victim:70 0.282406
72 victim:71 0.282406
73 victim:72 0.282406
74 victim:73 0.282406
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
85 victim:84 0.214901
86 victim:85 0.147396
87 victim:86 0.147396
88 victim:87 0.147396
89 victim:88 0.147396
90 victim:89 0.147396
91 victim:90 0.147396
92 victim:91 0.147396
93 victim:92 0.147396
94 victim:93 0.147396
95 victim:94 0.147396
96 victim:95 0.147396
97 victim:96 0.147396
98 victim:97 0.147396
99 victim:98 0.147396
100 victim:99 0.147396
101 victim:100 0.147396
102 victim:101 0.147396
103 victim:102 0.147396
104 victim:103 0.147396
105 victim:104 0.147396
106 victim:105 0.147396
107 victim:106 0.147396
108 victim:107 0.147396
109 victim:108 0.147396
110 victim:109 0.147396
111 victim:110 0.147396
112 victim:111 0.147396
113 victim:112 0.147396
114 victim:113 0.147396
115 victim:114 0.147396
116 victim:115 0.147396
117 victim:116 0.147396
118 victim:117 0.147396
119 victim:118 0.147396
120 victim:119 0.147396
121 victim:120 0.147396
122 victim:121 0.288599
123 victim:122 0.147396
124 victim:123 0.147396
125 victim:124 0.147396
126 victim:125 0.147396
127 victim:126 0.147396
128 victim:127 0.147396
129 victim:128 0.147396
130 victim:129 0.147396
131 victim:130 0.147396
132 victim:131 0.147396
133 victim:132 0.147396
134 victim:133 0.147396
135 victim:134 0.147396
136 victim:135 0.147396
137 victim:136 0.147396
138 victim:137 0.147396
139 victim:138 0.147396
140 victim:139 0.147396
141 victim:140 0.147396
142 victim:141 0.147396
143 victim:142 0.147396
144 victim:143 0.147396
145 victim:144 0.147396
146 victim:145 0.147396
147 victim:146 0.147396
148 victim:147 0.147396
149 victim:148 0.147396
150 victim:149 0.147396
151 victim:150 0.147396
152 victim:151 0.147396
153 victim:152 0.147396
154 victim:153 0.147396
155 victim:154 0.147396
156 victim:155 0.147396
157 victim:156 0.147396
158 victim:157 0.147396
159 victim:158 0.147396
160 victim:159 0.147396
161 victim:160 0.147396
162 victim:161 0.147396
163 victim:162 0.147396
164 victim:163 0.147396
165 victim:164 0.147396
166 victim:165 0.147396
167 victim:166 0.147396
168 victim:167 0.147396
169 victim_receiver_3:GATE 0.0736982
170 victim:169 0.282406
171 victim:170 0.282406
172 victim:171 0.282406
173 victim:172 0.282406
174 victim:173 0.282406
175 victim:174 0.282406
176 victim:175 0.282406
177 victim:176 0.282406
178 victim_receiver_1:D 0.141203
179 victim:177 0.282406
180 victim:178 0.282406
181 victim:179 0.282406
182 victim:180 0.282406
183 victim:181 0.282406
184 victim:182 0.282406
185 victim:183 0.282406
186 victim:184 0.282406
187 victim_receiver_2:GATE 0.141203
188 victim_receiver_3:GATE aggressor_driver:Q 0.574989
189 victim:167 aggressor:1 1.14998
190 victim:166 aggressor:2 1.14998
191 victim:165 aggressor:3 1.14998
192 victim:164 aggressor:4 1.14998
193 victim:163 aggressor:5 1.14998
194 victim:162 aggressor:6 1.14998
195 victim:161 aggressor:7 1.14998
196 victim:160 aggressor:8 1.14998
197 victim:159 aggressor:9 1.14998
198 victim:158 aggressor:10 1.14998
199 victim:157 aggressor:11 1.14998
200 victim:156 aggressor:12 1.14998
201 victim:155 aggressor:13 1.14998
202 victim:154 aggressor:14 1.14998
203 victim:153 aggressor:15 1.14998
204 victim:152 aggressor:16 1.14998
205 victim:151 aggressor:17 1.14998
206 victim:150 aggressor:18 1.14998
207 victim:149 aggressor:19 1.14998
208 victim:148 aggressor:20 1.14998
209 victim:147 aggressor:21 1.14998
210 victim:146 aggressor:22 1.14998
211 victim:145 aggressor:23 1.14998
212 victim:144 aggressor:24 1.14998
213 victim:143 aggressor:25 1.14998
214 victim:142 aggressor:26 1.14998
215 victim:141 aggressor:27 1.14998
216 victim:140 aggressor:28 1.14998
217 victim:139 aggressor:29 1.14998
218 victim:138 aggressor:30 1.14998
219 victim:137 aggressor:31 1.14998
220 victim:136 aggressor:32 1.14998
221 victim:135 aggressor:33 1.14998
222 victim:134 aggressor:34 1.14998
223 victim:133 aggressor:35 1.14998
224 victim:132 aggressor:36 1.14998
225 victim:131 aggressor:37 1.14998
226 victim:130 aggressor:38 1.14998
227 victim:129 aggressor:39 1.14998
228 victim:128 aggressor:40 1.14998
229 victim:127 aggressor:41 1.14998
230 victim:126 aggressor:42 1.14998
231 victim:125 aggressor:43 1.14998
232 victim:124 aggressor:44 1.14998
233 victim:123 aggressor:45 1.14998
234 victim:122 aggressor:46 1.14998
235 victim:121 aggressor:47 1.14998
236 victim:120 aggressor:48 1.14998
237 victim:119 aggressor:49 1.14998
238 victim:118 aggressor:50 1.14998
239 victim:117 aggressor:51 1.14998
240 victim:116 aggressor:52 1.14998
241 victim:115 aggressor:53 1.14998
242 victim:114 aggressor:54 1.14998
243 victim:113 aggressor:55 1.14998
244 victim:112 aggressor:56 1.14998
245 victim:111 aggressor:57 1.14998
246 victim:110 aggressor:58 1.14998
247 victim:109 aggressor:59 1.14998
248 victim:108 aggressor:60 1.14998
249 victim:107 aggressor:61 1.14998
250 victim:106 aggressor:62 1.14998
251 victim:105 aggressor:63 1.14998
252 victim:104 aggressor:64 1.14998
253 victim:103 aggressor:65 1.14998
254 victim:102 aggressor:66 1.14998
255 victim:101 aggressor:67 1.14998
256 victim:100 aggressor:68 1.14998
257 victim:99 aggressor:69 1.14998
258 victim:98 aggressor:70 1.14998
259 victim:97 aggressor:71 1.14998
260 victim:96 aggressor:72 1.14998
261 victim:95 aggressor:73 1.14998
262 victim:94 aggressor:74 1.14998
263 victim:93 aggressor:75 1.14998
264 victim:92 aggressor:76 1.14998
265 victim:91 aggressor:77 1.14998
266 victim:90 aggressor:78 1.14998
267 victim:89 aggressor:79 1.14998
268 victim:88 aggressor:80 1.14998
269 victim:87 aggressor:81 1.14998
270 victim:86 aggressor:82 1.14998
271 victim:85 aggressor:83 1.14998
272 victim:84 aggressor_receiver:D 0.574989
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
168 victim:167 victim_receiver_3:GATE 2.2
169 victim:48 victim:169 2.2
170 victim:169 victim:170 2.2
171 victim:170 victim:171 2.2
172 victim:171 victim:172 2.2
173 victim:172 victim:173 2.2
174 victim:173 victim:174 2.2
175 victim:174 victim:175 2.2
176 victim:175 victim:176 2.2
177 victim:176 victim_receiver_1:D 2.2
178 victim:121 victim:177 2.2
179 victim:177 victim:178 2.2
180 victim:178 victim:179 2.2
181 victim:179 victim:180 2.2
182 victim:180 victim:181 2.2
183 victim:181 victim:182 2.2
184 victim:182 victim:183 2.2
185 victim:183 victim:184 2.2
186 victim:184 victim_receiver_2:GATE 2.2
*END

*D_NET aggressor 108.979
*CONN
*I aggressor_driver:Q O *D sg13g2_dfrbp_1
*I aggressor_receiver:D I *D sg13g2_sdfbbp_1
*CAP
1 aggressor_driver:Q 0.0736982
2 aggressor:1 0.147396
3 aggressor:2 0.147396
4 aggressor:3 0.147396
5 aggressor:4 0.147396
6 aggressor:5 0.147396
7 aggressor:6 0.147396
8 aggressor:7 0.147396
9 aggressor:8 0.147396
10 aggressor:9 0.147396
11 aggressor:10 0.147396
12 aggressor:11 0.147396
13 aggressor:12 0.147396
14 aggressor:13 0.147396
15 aggressor:14 0.147396
16 aggressor:15 0.147396
17 aggressor:16 0.147396
18 aggressor:17 0.147396
19 aggressor:18 0.147396
20 aggressor:19 0.147396
21 aggressor:20 0.147396
22 aggressor:21 0.147396
23 aggressor:22 0.147396
24 aggressor:23 0.147396
25 aggressor:24 0.147396
26 aggressor:25 0.147396
27 aggressor:26 0.147396
28 aggressor:27 0.147396
29 aggressor:28 0.147396
30 aggressor:29 0.147396
31 aggressor:30 0.147396
32 aggressor:31 0.147396
33 aggressor:32 0.147396
34 aggressor:33 0.147396
35 aggressor:34 0.147396
36 aggressor:35 0.147396
37 aggressor:36 0.147396
38 aggressor:37 0.147396
39 aggressor:38 0.147396
40 aggressor:39 0.147396
41 aggressor:40 0.147396
42 aggressor:41 0.147396
43 aggressor:42 0.147396
44 aggressor:43 0.147396
45 aggressor:44 0.147396
46 aggressor:45 0.147396
47 aggressor:46 0.147396
48 aggressor:47 0.147396
49 aggressor:48 0.147396
50 aggressor:49 0.147396
51 aggressor:50 0.147396
52 aggressor:51 0.147396
53 aggressor:52 0.147396
54 aggressor:53 0.147396
55 aggressor:54 0.147396
56 aggressor:55 0.147396
57 aggressor:56 0.147396
58 aggressor:57 0.147396
59 aggressor:58 0.147396
60 aggressor:59 0.147396
61 aggressor:60 0.147396
62 aggressor:61 0.147396
63 aggressor:62 0.147396
64 aggressor:63 0.147396
65 aggressor:64 0.147396
66 aggressor:65 0.147396
67 aggressor:66 0.147396
68 aggressor:67 0.147396
69 aggressor:68 0.147396
70 aggressor:69 0.147396
71 aggressor:70 0.147396
72 aggressor:71 0.147396
73 aggressor:72 0.147396
74 aggressor:73 0.147396
75 aggressor:74 0.147396
76 aggressor:75 0.147396
77 aggressor:76 0.147396
78 aggressor:77 0.147396
79 aggressor:78 0.147396
80 aggressor:79 0.147396
81 aggressor:80 0.147396
82 aggressor:81 0.147396
83 aggressor:82 0.147396
84 aggressor:83 0.147396
85 aggressor_receiver:D 0.0736982
86 aggressor_driver:Q victim_receiver_3:GATE 0.574989
87 aggressor:1 victim:167 1.14998
88 aggressor:2 victim:166 1.14998
89 aggressor:3 victim:165 1.14998
90 aggressor:4 victim:164 1.14998
91 aggressor:5 victim:163 1.14998
92 aggressor:6 victim:162 1.14998
93 aggressor:7 victim:161 1.14998
94 aggressor:8 victim:160 1.14998
95 aggressor:9 victim:159 1.14998
96 aggressor:10 victim:158 1.14998
97 aggressor:11 victim:157 1.14998
98 aggressor:12 victim:156 1.14998
99 aggressor:13 victim:155 1.14998
100 aggressor:14 victim:154 1.14998
101 aggressor:15 victim:153 1.14998
102 aggressor:16 victim:152 1.14998
103 aggressor:17 victim:151 1.14998
104 aggressor:18 victim:150 1.14998
105 aggressor:19 victim:149 1.14998
106 aggressor:20 victim:148 1.14998
107 aggressor:21 victim:147 1.14998
108 aggressor:22 victim:146 1.14998
109 aggressor:23 victim:145 1.14998
110 aggressor:24 victim:144 1.14998
111 aggressor:25 victim:143 1.14998
112 aggressor:26 victim:142 1.14998
113 aggressor:27 victim:141 1.14998
114 aggressor:28 victim:140 1.14998
115 aggressor:29 victim:139 1.14998
116 aggressor:30 victim:138 1.14998
117 aggressor:31 victim:137 1.14998
118 aggressor:32 victim:136 1.14998
119 aggressor:33 victim:135 1.14998
120 aggressor:34 victim:134 1.14998
121 aggressor:35 victim:133 1.14998
122 aggressor:36 victim:132 1.14998
123 aggressor:37 victim:131 1.14998
124 aggressor:38 victim:130 1.14998
125 aggressor:39 victim:129 1.14998
126 aggressor:40 victim:128 1.14998
127 aggressor:41 victim:127 1.14998
128 aggressor:42 victim:126 1.14998
129 aggressor:43 victim:125 1.14998
130 aggressor:44 victim:124 1.14998
131 aggressor:45 victim:123 1.14998
132 aggressor:46 victim:122 1.14998
133 aggressor:47 victim:121 1.14998
134 aggressor:48 victim:120 1.14998
135 aggressor:49 victim:119 1.14998
136 aggressor:50 victim:118 1.14998
137 aggressor:51 victim:117 1.14998
138 aggressor:52 victim:116 1.14998
139 aggressor:53 victim:115 1.14998
140 aggressor:54 victim:114 1.14998
141 aggressor:55 victim:113 1.14998
142 aggressor:56 victim:112 1.14998
143 aggressor:57 victim:111 1.14998
144 aggressor:58 victim:110 1.14998
145 aggressor:59 victim:109 1.14998
146 aggressor:60 victim:108 1.14998
147 aggressor:61 victim:107 1.14998
148 aggressor:62 victim:106 1.14998
149 aggressor:63 victim:105 1.14998
150 aggressor:64 victim:104 1.14998
151 aggressor:65 victim:103 1.14998
152 aggressor:66 victim:102 1.14998
153 aggressor:67 victim:101 1.14998
154 aggressor:68 victim:100 1.14998
155 aggressor:69 victim:99 1.14998
156 aggressor:70 victim:98 1.14998
157 aggressor:71 victim:97 1.14998
158 aggressor:72 victim:96 1.14998
159 aggressor:73 victim:95 1.14998
160 aggressor:74 victim:94 1.14998
161 aggressor:75 victim:93 1.14998
162 aggressor:76 victim:92 1.14998
163 aggressor:77 victim:91 1.14998
164 aggressor:78 victim:90 1.14998
165 aggressor:79 victim:89 1.14998
166 aggressor:80 victim:88 1.14998
167 aggressor:81 victim:87 1.14998
168 aggressor:82 victim:86 1.14998
169 aggressor:83 victim:85 1.14998
170 aggressor_receiver:D victim:84 0.574989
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
84 aggressor:83 aggressor_receiver:D 2.2
*END
