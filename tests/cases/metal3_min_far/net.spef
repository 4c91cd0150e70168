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
55 victim:54 0.249645
56 victim:55 0.173777
57 victim:56 0.173777
58 victim:57 0.173777
59 victim:58 0.173777
60 victim:59 0.173777
61 victim:60 0.173777
62 victim:61 0.173777
63 victim:62 0.173777
64 victim:63 0.173777
65 victim:64 0.336534
66 victim:65 0.173777
67 victim:66 0.173777
68 victim:67 0.173777
69 victim:68 0.173777
70 victim:69 0.173777
71 victim:70 0.173777
72 victim:71 0.173777
73 victim:72 0.173777
74 victim:73 0.173777
75 victim:74 0.173777
76 victim:75 0.336534
77 victim:76 0.173777
78 victim:77 0.173777
79 victim:78 0.173777
80 victim:79 0.173777
81 victim:80 0.173777
82 victim:81 0.173777
83 victim:82 0.173777
84 victim:83 0.173777
85 victim:84 0.173777
86 victim:85 0.173777
87 victim:86 0.173777
88 victim:87 0.173777
89 victim:88 0.173777
90 victim:89 0.173777
91 victim:90 0.173777
92 victim:91 0.173777
93 victim:92 0.173777
94 victim:93 0.173777
95 victim:94 0.173777
96 victim:95 0.173777
97 victim:96 0.173777
98 victim:97 0.173777
99 victim:98 0.173777
100 victim:99 0.173777
101 victim:100 0.173777
102 victim:101 0.173777
103 victim:102 0.173777
104 victim:103 0.173777
105 victim:104 0.173777
106 victim:105 0.173777
107 victim:106 0.173777
108 victim:107 0.173777
109 victim_receiver_3:GATE_N 0.0868885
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
120 victim:54 aggressor_driver:Q 0.570894
121 victim:55 aggressor:1 1.14179
122 victim:56 aggressor:2 1.14179
123 victim:57 aggressor:3 1.14179
124 victim:58 aggressor:4 1.14179
125 victim:59 aggressor:5 1.14179
126 victim:60 aggressor:6 1.14179
127 victim:61 aggressor:7 1.14179
128 victim:62 aggressor:8 1.14179
129 victim:63 aggressor:9 1.14179
130 victim:64 aggressor:10 1.14179
131 victim:65 aggressor:11 1.14179
132 victim:66 aggressor:12 1.14179
133 victim:67 aggressor:13 1.14179
134 victim:68 aggressor:14 1.14179
135 victim:69 aggressor:15 1.14179
136 victim:70 aggressor:16 1.14179
137 victim:71 aggressor:17 1.14179
138 victim:72 aggressor:18 1.14179
139 victim:73 aggressor:19 1.14179
140 victim:74 aggressor:20 1.14179
141 victim:75 aggressor:21 1.14179
142 victim:76 aggressor:22 1.14179
143 victim:77 aggressor:23 1.14179
144 victim:78 aggressor:24 1.14179
145 victim:79 aggressor:25 1.14179
146 victim:80 aggressor:26 1.14179
147 victim:81 aggressor:27 1.14179
148 victim:82 aggressor:28 1.14179
149 victim:83 aggressor:29 1.14179
150 victim:84 aggressor:30 1.14179
151 victim:85 aggressor:31 1.14179
152 victim:86 aggressor:32 1.14179
153 victim:87 aggressor:33 1.14179
154 victim:88 aggressor:34 1.14179
155 victim:89 aggressor:35 1.14179
156 victim:90 aggressor:36 1.14179
157 victim:91 aggressor:37 1.14179
158 victim:92 aggressor:38 1.14179
159 victim:93 aggressor:39 1.14179
160 victim:94 aggressor:40 1.14179
161 victim:95 aggressor:41 1.14179
162 victim:96 aggressor:42 1.14179
163 victim:97 aggressor:43 1.14179
164 victim:98 aggressor:44 1.14179
165 victim:99 aggressor:45 1.14179
166 victim:100 aggressor:46 1.14179
167 victim:101 aggressor:47 1.14179
168 victim:102 aggressor:48 1.14179
169 victim:103 aggressor:49 1.14179
170 victim:104 aggressor:50 1.14179
171 victim:105 aggressor:51 1.14179
172 victim:106 aggressor:52 1.14179
173 victim:107 aggressor:53 1.14179
174 victim_receiver_3:GATE_N aggressor_receiver:D 0.570894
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
1 aggressor_driver:Q 0.0868885
2 aggressor:1 0.173777
3 aggressor:2 0.173777
4 aggressor:3 0.173777
5 aggressor:4 0.173777
6 aggressor:5 0.173777
7 aggressor:6 0.173777
8 aggressor:7 0.173777
9 aggressor:8 0.173777
10 aggressor:9 0.173777
11 aggressor:10 0.173777
12 aggressor:11 0.173777
13 aggressor:12 0.173777
14 aggressor:13 0.173777
15 aggressor:14 0.173777
16 aggressor:15 0.173777
17 aggressor:16 0.173777
18 aggressor:17 0.173777
19 aggressor:18 0.173777
20 aggressor:19 0.173777
21 aggressor:20 0.173777
22 aggressor:21 0.173777
23 aggressor:22 0.173777
24 aggressor:23 0.173777
25 aggressor:24 0.173777
26 aggressor:25 0.173777
27 aggressor:26 0.173777
28 aggressor:27 0.173777
29 aggressor:28 0.173777
30 aggressor:29 0.173777
31 aggressor:30 0.173777
32 aggressor:31 0.173777
33 aggressor:32 0.173777
34 aggressor:33 0.173777
35 aggressor:34 0.173777
36 aggressor:35 0.173777
37 aggressor:36 0.173777
38 aggressor:37 0.173777
39 aggressor:38 0.173777
40 aggressor:39 0.173777
41 aggressor:40 0.173777
42 aggressor:41 0.173777
43 aggressor:42 0.173777
44 aggressor:43 0.173777
45 aggressor:44 0.173777
46 aggressor:45 0.173777
47 aggressor:46 0.173777
48 aggressor:47 0.173777
49 aggressor:48 0.173777
50 aggressor:49 0.173777
51 aggressor:50 0.173777
52 aggressor:51 0.173777
53 aggressor:52 0.173777
54 aggressor:53 0.173777
55 aggressor_receiver:D 0.0868885
56 aggressor_driver:Q victim:54 0.570894
57 aggressor:1 victim:55 1.14179
58 aggressor:2 victim:56 1.14179
59 aggressor:3 victim:57 1.14179
60 aggressor:4 victim:58 1.14179
61 aggressor:5 victim:59 1.14179
62 aggressor:6 victim:60 1.14179
63 aggressor:7 victim:61 1.14179
64 aggressor:8 victim:62 1.14179
65 aggressor:9 victim:63 1.14179
66 aggressor:10 victim:64 1.14179
67 aggressor:11 victim:65 1.14179
68 aggressor:12 victim:66 1.14179
69 aggressor:13 victim:67 1.14179
70 aggressor:14 victim:68 1.14179
71 aggressor:15 victim:69 1.14179
72 aggressor:16 victim:70 1.14179
73 aggressor:17 victim:71 1.14179
74 aggressor:18 victim:72 1.14179
75 aggressor:19 victim:73 1.14179
76 aggressor:20 victim:74 1.14179
77 aggressor:21 victim:75 1.14179
78 aggressor:22 victim:76 1.14179
79 aggressor:23 victim:77 1.14179
80 aggressor:24 victim:78 1.14179
81 aggressor:25 victim:79 1.14179
82 aggressor:26 victim:80 1.14179
83 aggressor:27 victim:81 1.14179
84 aggressor:28 victim:82 1.14179
85 aggressor:29 victim:83 1.14179
86 aggressor:30 victim:84 1.14179
87 aggressor:31 victim:85 1.14179
88 aggressor:32 victim:86 1.14179
89 aggressor:33 victim:87 1.14179
90 aggressor:34 victim:88 1.14179
91 aggressor:35 victim:89 1.14179
92 aggressor:36 victim:90 1.14179
93 aggressor:37 victim:91 1.14179
94 aggressor:38 victim:92 1.14179
95 aggressor:39 victim:93 1.14179
96 aggressor:40 victim:94 1.14179
97 aggressor:41 victim:95 1.14179
98 aggressor:42 victim:96 1.14179
99 aggressor:43 victim:97 1.14179
100 aggressor:44 victim:98 1.14179
101 aggressor:45 victim:99 1.14179
102 aggressor:46 victim:100 1.14179
103 aggressor:47 victim:101 1.14179
104 aggressor:48 victim:102 1.14179
105 aggressor:49 victim:103 1.14179
106 aggressor:50 victim:104 1.14179
107 aggressor:51 victim:105 1.14179
108 aggressor:52 victim:106 1.14179
109 aggressor:53 victim:107 1.14179
110 aggressor_receiver:D victim_receiver_3:GATE_N 0.570894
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
