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

*D_NET victim 113.18
*CONN
*I victim_driver:Q O *D sg13g2_dfrbp_1
*I victim_receiver_1:CLK I *D sg13g2_dfrbp_1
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
55 victim:54 0.325514
56 victim:55 0.325514
57 victim:56 0.325514
58 victim:57 0.325514
59 victim:58 0.325514
60 victim:59 0.325514
61 victim:60 0.325514
62 victim:61 0.325514
63 victim:62 0.325514
64 victim:63 0.325514
65 victim:64 0.325514
66 victim:65 0.325514
67 victim:66 0.325514
68 victim:67 0.325514
69 victim:68 0.325514
70 victim:69 0.325514
71 victim:70 0.325514
72 victim:71 0.325514
73 victim:72 0.325514
74 victim:73 0.325514
75 victim:74 0.325514
76 victim:75 0.754531
77 victim:76 1.18355
78 victim:77 1.18355
79 victim:78 1.18355
80 victim:79 1.18355
81 victim:80 1.18355
82 victim:81 1.18355
83 victim:82 1.18355
84 victim:83 1.18355
85 victim:84 1.18355
86 victim:85 1.18355
87 victim:86 1.18355
88 victim:87 1.18355
89 victim:88 1.18355
90 victim:89 1.18355
91 victim:90 1.18355
92 victim:91 1.18355
93 victim:92 1.18355
94 victim:93 1.18355
95 victim:94 1.18355
96 victim:95 1.18355
97 victim:96 1.18355
98 victim:97 1.18355
99 victim:98 1.18355
100 victim:99 1.18355
101 victim:100 1.18355
102 victim:101 1.18355
103 victim:102 1.18355
104 victim:103 1.18355
105 victim:104 1.18355
106 victim:105 1.18355
107 victim:106 1.18355
108 victim:107 1.18355
109 victim:108 1.18355
110 victim:109 1.18355
111 victim:110 1.18355
112 victim:111 1.18355
113 victim:112 1.18355
114 victim:113 1.18355
115 victim:114 1.18355
116 victim:115 1.18355
117 victim:116 1.18355
118 victim:117 1.18355
119 victim:118 1.18355
120 victim:119 1.18355
121 victim:120 1.18355
122 victim:121 1.18355
123 victim:122 1.18355
124 victim:123 1.18355
125 victim:124 1.18355
126 victim:125 1.18355
127 victim:126 1.18355
128 victim:127 1.18355
129 victim:128 1.18355
130 victim:129 1.18355
131 victim:130 1.18355
132 victim:131 1.18355
133 victim:132 1.18355
134 victim:133 1.18355
135 victim:134 1.18355
136 victim:135 1.18355
137 victim:136 1.18355
138 victim:137 1.18355
139 victim:138 1.18355
140 victim:139 1.18355
141 victim:140 1.18355
142 victim:141 1.18355
143 victim:142 1.18355
144 victim:143 1.18355
145 victim:144 1.18355
146 victim:145 1.18355
147 victim:146 1.18355
148 victim:147 1.18355
149 victim:148 1.18355
150 victim:149 1.18355
151 victim_receiver_1:CLK 0.591774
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
150 victim:149 victim_receiver_1:CLK 2.2
*END

*D_NET aggressor 88.7661
*CONN
*I aggressor_driver:Q O *D sg13g2_sdfbbp_1
*I aggressor_receiver:D I *D sg13g2_dllrq_1
*CAP
1 aggressor_driver:Q 0.591774
2 aggressor:1 1.18355
3 aggressor:2 1.18355
4 aggressor:3 1.18355
5 aggressor:4 1.18355
6 aggressor:5 1.18355
7 aggressor:6 1.18355
8 aggressor:7 1.18355
9 aggressor:8 1.18355
10 aggressor:9 1.18355
11 aggressor:10 1.18355
12 aggressor:11 1.18355
13 aggressor:12 1.18355
14 aggressor:13 1.18355
15 aggressor:14 1.18355
16 aggressor:15 1.18355
17 aggressor:16 1.18355
18 aggressor:17 1.18355
19 aggressor:18 1.18355
20 aggressor:19 1.18355
21 aggressor:20 1.18355
22 aggressor:21 1.18355
23 aggressor:22 1.18355
24 aggressor:23 1.18355
25 aggressor:24 1.18355
26 aggressor:25 1.18355
27 aggressor:26 1.18355
28 aggressor:27 1.18355
29 aggressor:28 1.18355
30 aggressor:29 1.18355
31 aggressor:30 1.18355
32 aggressor:31 1.18355
33 aggressor:32 1.18355
34 aggressor:33 1.18355
35 aggressor:34 1.18355
36 aggressor:35 1.18355
37 aggressor:36 1.18355
38 aggressor:37 1.18355
39 aggressor:38 1.18355
40 aggressor:39 1.18355
41 aggressor:40 1.18355
42 aggressor:41 1.18355
43 aggressor:42 1.18355
44 aggressor:43 1.18355
45 aggressor:44 1.18355
46 aggressor:45 1.18355
47 aggressor:46 1.18355
48 aggressor:47 1.18355
49 aggressor:48 1.18355
50 aggressor:49 1.18355
51 aggressor:50 1.18355
52 aggressor:51 1.18355
53 aggressor:52 1.18355
54 aggressor:53 1.18355
55 aggressor:54 1.18355
56 aggressor:55 1.18355
57 aggressor:56 1.18355
58 aggressor:57 1.18355
59 aggressor:58 1.18355
60 aggressor:59 1.18355
61 aggressor:60 1.18355
62 aggressor:61 1.18355
63 aggressor:62 1.18355
64 aggressor:63 1.18355
65 aggressor:64 1.18355
66 aggressor:65 1.18355
67 aggressor:66 1.18355
68 aggressor:67 1.18355
69 aggressor:68 1.18355
70 aggressor:69 1.18355
71 aggressor:70 1.18355
72 aggressor:71 1.18355
73 aggressor:72 1.18355
74 aggressor:73 1.18355
75 aggressor:74 1.18355
76 aggressor_receiver:D 0.591774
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
75 aggressor:74 aggressor_receiver:D 2.2
*END
