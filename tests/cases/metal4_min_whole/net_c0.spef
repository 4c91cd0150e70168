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

*D_NET victim 16.0997
*CONN
*I victim_driver:Q O *D sg13g2_dllrq_1
*I victim_receiver_1:GATE_N I *D sg13g2_dllrq_1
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
48 victim:47 0.15784
49 victim:48 0.15784
50 victim:49 0.15784
51 victim:50 0.15784
52 victim:51 0.15784
53 victim:52 0.15784
54 victim:53 0.15784
55 victim:54 0.15784
56 victim:55 0.15784
57 victim:56 0.15784
58 victim:57 0.15784
59 victim:58 0.15784
60 victim:59 0.15784
61 victim:60 0.15784
62 victim:61 0.15784
63 victim:62 0.15784
64 victim:63 0.15784
65 victim:64 0.15784
66 victim:65 0.15784
67 victim:66 0.15784
68 victim:67 0.15784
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
81 victim:80 0.15784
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
103 victim_receiver_1:GATE_N 0.0789202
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
102 victim:101 victim_receiver_1:GATE_N 2.2
*END

*D_NET aggressor 16.0997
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
68 aggressor:67 0.15784
69 aggressor:68 0.15784
70 aggressor:69 0.15784
71 aggressor:70 0.15784
72 aggressor:71 0.15784
73 aggressor:72 0.15784
74 aggressor:73 0.15784
75 aggressor:74 0.15784
76 aggressor:75 0.15784
77 aggressor:76 0.15784
78 aggressor:77 0.15784
79 aggressor:78 0.15784
80 aggressor:79 0.15784
81 aggressor:80 0.15784
82 aggressor:81 0.15784
83 aggressor:82 0.15784
84 aggressor:83 0.15784
85 aggressor:84 0.15784
86 aggressor:85 0.15784
87 aggressor:86 0.15784
88 aggressor:87 0.15784
89 aggressor:88 0.15784
90 aggressor:89 0.15784
91 aggressor:90 0.15784
92 aggressor:91 0.15784
93 aggressor:92 0.15784
94 aggressor:93 0.15784
95 aggressor:94 0.15784
96 aggressor:95 0.15784
97 aggressor:96 0.15784
98 aggressor:97 0.15784
99 aggressor:98 0.15784
100 aggressor:99 0.15784
101 aggressor:100 0.15784
102 aggressor:101 0.15784
103 aggressor_receiver:D 0.0789202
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
92 aggressor:91 aggressor:92 2.2
93 aggressor:92 aggressor:93 2.2
94 aggressor:93 aggressor:94 2.2
95 aggressor:94 aggressor:95 2.2
96 aggressor:95 aggressor:96 2.2
97 aggressor:96 aggressor:97 2.2
98 aggressor:97 aggressor:98 2.2
99 aggressor:98 aggressor:99 2.2
100 aggressor:99 aggressor:100 2.2
101 aggressor:100 aggressor:101 2.2
102 aggressor:101 aggressor_receiver:D 2.2
*END
