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

*D_NET victim 109.688
*CONN
*I victim_driver:Q O *D sg13g2_dfrbp_2
*I victim_receiver_1:D I *D sg13g2_dlhq_1
*I victim_receiver_2:D I *D sg13g2_dfrbp_2
*CAP
1 victim_driver:Q 0.149889
2 victim:1 0.299778
3 victim:2 0.299778
4 victim:3 0.299778
5 victim:4 0.299778
6 victim:5 0.299778
7 victim:6 0.299778
8 victim:7 0.299778
9 victim:8 0.299778
10 victim:9 0.299778
11 victim:10 0.299778
12 victim:11 0.299778
13 victim:12 0.299778
14 victim:13 0.299778
15 victim:14 0.299778
16 victim:15 0.299778
17 victim:16 0.299778
18 victim:17 0.299778
19 victim:18 0.299778
20 victim:19 0.299778
21 victim:20 0.299778
22 victim:21 0.299778
23 victim:22 0.299778
24 victim:23 0.299778
25 victim:24 0.299778
26 victim:25 0.299778
27 victim:26 0.299778
28 victim:27 0.299778
29 victim:28 0.299778
30 victim:29 0.299778
31 victim:30 0.299778
32 victim:31 0.299778
33 victim:32 0.299778
34 victim:33 0.299778
35 victim:34 0.299778
36 victim:35 0.299778
37 victim:36 0.299778
38 victim:37 0.299778
39 victim:38 0.299778
40 victim:39 0.299778
41 victim:40 0.299778
42 victim:41 0.299778
43 victim:42 0.299778
44 victim:43 0.299778
45 victim:44 0.299778
46 victim:45 0.299778
47 victim:46 0.299778
48 victim:47 0.299778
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
62 victim:61 0.299778
63 victim:62 0.299778
64 victim:63 0.299778
65 victim:64 0.299778
66 victim:65 0.299778
67 victim:66 0.299778
68 victim:67 0.228809
69 victim:68 0.15784
70 victim:69 0.15784
71 victim:70 0.15784
72 victim:71 0.15784
73 victim:72 0.15784
74 victim:73 0.15784
75 victim:74 0.15784
76 victim:75 0.15784
77 victim:76 0.15784
78 victim:77 0.15784
79 victim:78 0.15784
80 victim:79 0.15784
81 victim:80 0.307729
82 victim:81 0.15784
83 victim:82 0.15784
84 victim:83 0.15784
85 victim:84 0.15784
86 victim:85 0.15784
87 victim:86 0.15784
88 victim:87 0.15784
89 victim:88 0.15784
90 victim:89 0.15784
91 victim:90 0.15784
92 victim:91 0.15784
93 victim:92 0.15784
94 victim:93 0.15784
95 victim:94 0.15784
96 victim:95 0.15784
97 victim:96 0.15784
98 victim:97 0.15784
99 victim:98 0.15784
100 victim:99 0.15784
101 victim:100 0.15784
102 victim:101 0.15784
103 victim:102 0.15784
104 victim:103 0.15784
105 victim:104 0.15784
106 victim:105 0.15784
107 victim:106 0.15784
108 victim:107 0.15784
109 victim:108 0.15784
110 victim:109 0.15784
111 victim:110 0.15784
112 victim:111 0.15784
113 victim:112 0.15784
114 victim:113 0.15784
115 victim:114 0.15784
116 victim:115 0.15784
117 victim:116 0.15784
118 victim:117 0.15784
119 victim:118 0.15784
120 victim:119 0.15784
121 victim:120 0.15784
122 victim:121 0.15784
123 victim:122 0.15784
124 victim:123 0.15784
125 victim:124 0.15784
126 victim:125 0.15784
127 victim:126 0.15784
128 victim:127 0.15784
129 victim:128 0.15784
130 victim:129 0.15784
131 victim:130 0.15784
132 victim:131 0.15784
133 victim:132 0.15784
134 victim:133 0.15784
135 victim_receiver_2:D 0.0789202
136 victim:135 0.299778
137 victim:136 0.299778
138 victim:137 0.299778
139 victim:138 0.299778
140 victim_receiver_1:D 0.149889
141 victim:67 aggressor_driver:Q 0.578575
142 victim:68 aggressor:1 1.15715
143 victim:69 aggressor:2 1.15715
144 victim:70 aggressor:3 1.15715
145 victim:71 aggressor:4 1.15715
146 victim:72 aggressor:5 1.15715
147 victim:73 aggressor:6 1.15715
148 victim:74 aggressor:7 1.15715
149 victim:75 aggressor:8 1.15715
150 victim:76 aggressor:9 1.15715
151 victim:77 aggressor:10 1.15715
152 victim:78 aggressor:11 1.15715
153 victim:79 aggressor:12 1.15715
154 victim:80 aggressor:13 1.15715
155 victim:81 aggressor:14 1.15715
156 victim:82 aggressor:15 1.15715
157 victim:83 aggressor:16 1.15715
158 victim:84 aggressor:17 1.15715
159 victim:85 aggressor:18 1.15715
160 victim:86 aggressor:19 1.15715
161 victim:87 aggressor:20 1.15715
162 victim:88 aggressor:21 1.15715
163 victim:89 aggressor:22 1.15715
164 victim:90 aggressor:23 1.15715
165 victim:91 aggressor:24 1.15715
166 victim:92 aggressor:25 1.15715
167 victim:93 aggressor:26 1.15715
168 victim:94 aggressor:27 1.15715
169 victim:95 aggressor:28 1.15715
170 victim:96 aggressor:29 1.15715
171 victim:97 aggressor:30 1.15715
172 victim:98 aggressor:31 1.15715
173 victim:99 aggressor:32 1.15715
174 victim:100 aggressor:33 1.15715
175 victim:101 aggressor:34 1.15715
176 victim:102 aggressor:35 1.15715
177 victim:103 aggressor:36 1.15715
178 victim:104 aggressor:37 1.15715
179 victim:105 aggressor:38 1.15715
180 victim:106 aggressor:39 1.15715
181 victim:107 aggressor:40 1.15715
182 victim:108 aggressor:41 1.15715
183 victim:109 aggressor:42 1.15715
184 victim:110 aggressor:43 1.15715
185 victim:111 aggressor:44 1.15715
186 victim:112 aggressor:45 1.15715
187 victim:113 aggressor:46 1.15715
188 victim:114 aggressor:47 1.15715
189 victim:115 aggressor:48 1.15715
190 victim:116 aggressor:49 1.15715
191 victim:117 aggressor:50 1.15715
192 victim:118 aggressor:51 1.15715
193 victim:119 aggressor:52 1.15715
194 victim:120 aggressor:53 1.15715
195 victim:121 aggressor:54 1.15715
196 victim:122 aggressor:55 1.15715
197 victim:123 aggressor:56 1.15715
198 victim:124 aggressor:57 1.15715
199 victim:125 aggressor:58 1.15715
200 victim:126 aggressor:59 1.15715
201 victim:127 aggressor:60 1.15715
202 victim:128 aggressor:61 1.15715
203 victim:129 aggressor:62 1.15715
204 victim:130 aggressor:63 1.15715
205 victim:131 aggressor:64 1.15715
206 victim:132 aggressor:65 1.15715
207 victim:133 aggressor:66 1.15715
208 victim_receiver_2:D aggressor_receiver:D 0.578575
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
134 victim:133 victim_receiver_2:D 2.2
135 victim:80 victim:135 2.2
136 victim:135 victim:136 2.2
137 victim:136 victim:137 2.2
138 victim:137 victim:138 2.2
139 victim:138 victim_receiver_1:D 2.2
*END

*D_NET aggressor 88.1043
*CONN
*I aggressor_driver:Q O *D sg13g2_sdfbbp_1
*I aggressor_receiver:D I *D sg13g2_sdfbbp_1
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
48 aggressor:47 0.15784
49 aggressor:48 0.15784
50 aggressor:49 0.15784
51 aggressor:50 0.15784
52 aggressor:51 0.15784
53 aggressor:52 0.15784
54 aggressor:53 0.15784
55 aggressor:54 0.15784
56 aggressor:55 0.15784
57 aggressor:56 0.15784
58 aggressor:57 0.15784
59 aggressor:58 0.15784
60 aggressor:59 0.15784
61 aggressor:60 0.15784
62 aggressor:61 0.15784
63 aggressor:62 0.15784
64 aggressor:63 0.15784
65 aggressor:64 0.15784
66 aggressor:65 0.15784
67 aggressor:66 0.15784
68 aggressor_receiver:D 0.0789202
69 aggressor_driver:Q victim:67 0.578575
70 aggressor:1 victim:68 1.15715
71 aggressor:2 victim:69 1.15715
72 aggressor:3 victim:70 1.15715
73 aggressor:4 victim:71 1.15715
74 aggressor:5 victim:72 1.15715
75 aggressor:6 victim:73 1.15715
76 aggressor:7 victim:74 1.15715
77 aggressor:8 victim:75 1.15715
78 aggressor:9 victim:76 1.15715
79 aggressor:10 victim:77 1.15715
80 aggressor:11 victim:78 1.15715
81 aggressor:12 victim:79 1.15715
82 aggressor:13 victim:80 1.15715
83 aggressor:14 victim:81 1.15715
84 aggressor:15 victim:82 1.15715
85 aggressor:16 victim:83 1.15715
86 aggressor:17 victim:84 1.15715
87 aggressor:18 victim:85 1.15715
88 aggressor:19 victim:86 1.15715
89 aggressor:20 victim:87 1.15715
90 aggressor:21 victim:88 1.15715
91 aggressor:22 victim:89 1.15715
92 aggressor:23 victim:90 1.15715
93 aggressor:24 victim:91 1.15715
94 aggressor:25 victim:92 1.15715
95 aggressor:26 victim:93 1.15715
96 aggressor:27 victim:94 1.15715
97 aggressor:28 victim:95 1.15715
98 aggressor:29 victim:96 1.15715
99 aggressor:30 victim:97 1.15715
100 aggressor:31 victim:98 1.15715
101 aggressor:32 victim:99 1.15715
102 aggressor:33 victim:100 1.15715
103 aggressor:34 victim:101 1.15715
104 aggressor:35 victim:102 1.15715
105 aggressor:36 victim:103 1.15715
106 aggressor:37 victim:104 1.15715
107 aggressor:38 victim:105 1.15715
108 aggressor:39 victim:106 1.15715
109 aggressor:40 victim:107 1.15715
110 aggressor:41 victim:108 1.15715
111 aggressor:42 victim:109 1.15715
112 aggressor:43 victim:110 1.15715
113 aggressor:44 victim:111 1.15715
114 aggressor:45 victim:112 1.15715
115 aggressor:46 victim:113 1.15715
116 aggressor:47 victim:114 1.15715
117 aggressor:48 victim:115 1.15715
118 aggressor:49 victim:116 1.15715
119 aggressor:50 victim:117 1.15715
120 aggressor:51 victim:118 1.15715
121 aggressor:52 victim:119 1.15715
122 aggressor:53 victim:120 1.15715
123 aggressor:54 victim:121 1.15715
124 aggressor:55 victim:122 1.15715
125 aggressor:56 victim:123 1.15715
126 aggressor:57 victim:124 1.15715
127 aggressor:58 victim:125 1.15715
128 aggressor:59 victim:126 1.15715
129 aggressor:60 victim:127 1.15715
130 aggressor:61 victim:128 1.15715
131 aggressor:62 victim:129 1.15715
132 aggressor:63 victim:130 1.15715
133 aggressor:64 victim:131 1.15715
134 aggressor:65 victim:132 1.15715
135 aggressor:66 victim:133 1.15715
136 aggressor_receiver:D victim_receiver_2:D 0.578575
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
67 aggressor:66 aggressor_receiver:D 2.2
*END
