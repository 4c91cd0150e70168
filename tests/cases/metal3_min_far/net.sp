* metal3_min_far: victim and aggressor lines. Written by `wisket nets` from case.toml; do not edit.
.subckt coupled_net victim_driver_Q victim_receiver_1_CLK victim_receiver_2_GATE_N victim_receiver_3_GATE_N aggressor_driver_Q aggressor_receiver_D
* victim
R1 victim_driver_Q victim_1 2.2
R2 victim_1 victim_2 2.2
R3 victim_2 victim_3 2.2
R4 victim_3 victim_4 2.2
R5 victim_4 victim_5 2.2
R6 victim_5 victim_6 2.2
R7 victim_6 victim_7 2.2
R8 victim_7 victim_8 2.2
R9 victim_8 victim_9 2.2
R10 victim_9 victim_10 2.2
R11 victim_10 victim_11 2.2
R12 victim_11 victim_12 2.2
R13 victim_12 victim_13 2.2
R14 victim_13 victim_14 2.2
R15 victim_14 victim_15 2.2
R16 victim_15 victim_16 2.2
R17 victim_16 victim_17 2.2
R18 victim_17 victim_18 2.2
R19 victim_18 victim_19 2.2
R20 victim_19 victim_20 2.2
R21 victim_20 victim_21 2.2
R22 victim_21 victim_22 2.2
R23 victim_22 victim_23 2.2
R24 victim_23 victim_24 2.2
R25 victim_24 victim_25 2.2
R26 victim_25 victim_26 2.2
R27 victim_26 victim_27 2.2
R28 victim_27 victim_28 2.2
R29 victim_28 victim_29 2.2
R30 victim_29 victim_30 2.2
R31 victim_30 victim_31 2.2
R32 victim_31 victim_32 2.2
R33 victim_32 victim_33 2.2
R34 victim_33 victim_34 2.2
R35 victim_34 victim_35 2.2
R36 victim_35 victim_36 2.2
R37 victim_36 victim_37 2.2
R38 victim_37 victim_38 2.2
R39 victim_38 victim_39 2.2
R40 victim_39 victim_40 2.2
R41 victim_40 victim_41 2.2
R42 victim_41 victim_42 2.2
R43 victim_42 victim_43 2.2
R44 victim_43 victim_44 2.2
R45 victim_44 victim_45 2.2
R46 victim_45 victim_46 2.2
R47 victim_46 victim_47 2.2
R48 victim_47 victim_48 2.2
R49 victim_48 victim_49 2.2
R50 victim_49 victim_50 2.2
R51 victim_50 victim_51 2.2
R52 victim_51 victim_52 2.2
R53 victim_52 victim_53 2.2
R54 victim_53 victim_54 2.2
R55 victim_54 victim_55 2.2
R56 victim_55 victim_56 2.2
R57 victim_56 victim_57 2.2
R58 victim_57 victim_58 2.2
R59 victim_58 victim_59 2.2
R60 victim_59 victim_60 2.2
R61 victim_60 victim_61 2.2
R62 victim_61 victim_62 2.2
R63 victim_62 victim_63 2.2
R64 victim_63 victim_64 2.2
R65 victim_64 victim_65 2.2
R66 victim_65 victim_66 2.2
R67 victim_66 victim_67 2.2
R68 victim_67 victim_68 2.2
R69 victim_68 victim_69 2.2
R70 victim_69 victim_70 2.2
R71 victim_70 victim_71 2.2
R72 victim_71 victim_72 2.2
R73 victim_72 victim_73 2.2
R74 victim_73 victim_74 2.2
R75 victim_74 victim_75 2.2
R76 victim_75 victim_76 2.2
R77 victim_76 victim_77 2.2
R78 victim_77 victim_78 2.2
R79 victim_78 victim_79 2.2
R80 victim_79 victim_80 2.2
R81 victim_80 victim_81 2.2
R82 victim_81 victim_82 2.2
R83 victim_82 victim_83 2.2
R84 victim_83 victim_84 2.2
R85 victim_84 victim_85 2.2
R86 victim_85 victim_86 2.2
R87 victim_86 victim_87 2.2
R88 victim_87 victim_88 2.2
R89 victim_88 victim_89 2.2
R90 victim_89 victim_90 2.2
R91 victim_90 victim_91 2.2
R92 victim_91 victim_92 2.2
R93 victim_92 victim_93 2.2
R94 victim_93 victim_94 2.2
R95 victim_94 victim_95 2.2
R96 victim_95 victim_96 2.2
R97 victim_96 victim_97 2.2
R98 victim_97 victim_98 2.2
R99 victim_98 victim_99 2.2
R100 victim_99 victim_100 2.2
R101 victim_100 victim_101 2.2
R102 victim_101 victim_102 2.2
R103 victim_102 victim_103 2.2
R104 victim_103 victim_104 2.2
R105 victim_104 victim_105 2.2
R106 victim_105 victim_106 2.2
R107 victim_106 victim_107 2.2
R108 victim_107 victim_receiver_3_GATE_N 2.2
R109 victim_64 victim_109 2.2
R110 victim_109 victim_110 2.2
R111 victim_110 victim_111 2.2
R112 victim_111 victim_112 2.2
R113 victim_112 victim_113 2.2
R114 victim_113 victim_114 2.2
R115 victim_114 victim_115 2.2
R116 victim_115 victim_receiver_1_CLK 2.2
R117 victim_75 victim_116 2.2
R118 victim_116 victim_receiver_2_GATE_N 2.2
C119 victim_driver_Q 0 1.62757e-16
C120 victim_1 0 3.25514e-16
C121 victim_2 0 3.25514e-16
C122 victim_3 0 3.25514e-16
C123 victim_4 0 3.25514e-16
C124 victim_5 0 3.25514e-16
C125 victim_6 0 3.25514e-16
C126 victim_7 0 3.25514e-16
C127 victim_8 0 3.25514e-16
C128 victim_9 0 3.25514e-16
C129 victim_10 0 3.25514e-16
C130 victim_11 0 3.25514e-16
C131 victim_12 0 3.25514e-16
C132 victim_13 0 3.25514e-16
C133 victim_14 0 3.25514e-16
C134 victim_15 0 3.25514e-16
C135 victim_16 0 3.25514e-16
C136 victim_17 0 3.25514e-16
C137 victim_18 0 3.25514e-16
C138 victim_19 0 3.25514e-16
C139 victim_20 0 3.25514e-16
C140 victim_21 0 3.25514e-16
C141 victim_22 0 3.25514e-16
C142 victim_23 0 3.25514e-16
C143 victim_24 0 3.25514e-16
C144 victim_25 0 3.25514e-16
C145 victim_26 0 3.25514e-16
C146 victim_27 0 3.25514e-16
C147 victim_28 0 3.25514e-16
C148 victim_29 0 3.25514e-16
C149 victim_30 0 3.25514e-16
C150 victim_31 0 3.25514e-16
C151 victim_32 0 3.25514e-16
C152 victim_33 0 3.25514e-16
C153 victim_34 0 3.25514e-16
C154 victim_35 0 3.25514e-16
C155 victim_36 0 3.25514e-16
C156 victim_37 0 3.25514e-16
C157 victim_38 0 3.25514e-16
C158 victim_39 0 3.25514e-16
C159 victim_40 0 3.25514e-16
C160 victim_41 0 3.25514e-16
C161 victim_42 0 3.25514e-16
C162 victim_43 0 3.25514e-16
C163 victim_44 0 3.25514e-16
C164 victim_45 0 3.25514e-16
C165 victim_46 0 3.25514e-16
C166 victim_47 0 3.25514e-16
C167 victim_48 0 3.25514e-16
C168 victim_49 0 3.25514e-16
C169 victim_50 0 3.25514e-16
C170 victim_51 0 3.25514e-16
C171 victim_52 0 3.25514e-16
C172 victim_53 0 3.25514e-16
C173 victim_54 0 2.49645e-16
C174 victim_55 0 1.73777e-16
C175 victim_56 0 1.73777e-16
C176 victim_57 0 1.73777e-16
C177 victim_58 0 1.73777e-16
C178 victim_59 0 1.73777e-16
C179 victim_60 0 1.73777e-16
C180 victim_61 0 1.73777e-16
C181 victim_62 0 1.73777e-16
C182 victim_63 0 1.73777e-16
C183 victim_64 0 3.36534e-16
C184 victim_65 0 1.73777e-16
C185 victim_66 0 1.73777e-16
C186 victim_67 0 1.73777e-16
C187 victim_68 0 1.73777e-16
C188 victim_69 0 1.73777e-16
C189 victim_70 0 1.73777e-16
C190 victim_71 0 1.73777e-16
C191 victim_72 0 1.73777e-16
C192 victim_73 0 1.73777e-16
C193 victim_74 0 1.73777e-16
C194 victim_75 0 3.36534e-16
C195 victim_76 0 1.73777e-16
C196 victim_77 0 1.73777e-16
C197 victim_78 0 1.73777e-16
C198 victim_79 0 1.73777e-16
C199 victim_80 0 1.73777e-16
C200 victim_81 0 1.73777e-16
C201 victim_82 0 1.73777e-16
C202 victim_83 0 1.73777e-16
C203 victim_84 0 1.73777e-16
C204 victim_85 0 1.73777e-16
C205 victim_86 0 1.73777e-16
C206 victim_87 0 1.73777e-16
C207 victim_88 0 1.73777e-16
C208 victim_89 0 1.73777e-16
C209 victim_90 0 1.73777e-16
C210 victim_91 0 1.73777e-16
C211 victim_92 0 1.73777e-16
C212 victim_93 0 1.73777e-16
C213 victim_94 0 1.73777e-16
C214 victim_95 0 1.73777e-16
C215 victim_96 0 1.73777e-16
C216 victim_97 0 1.73777e-16
C217 victim_98 0 1.73777e-16
C218 victim_99 0 1.73777e-16
C219 victim_100 0 1.73777e-16
C220 victim_101 0 1.73777e-16
C221 victim_102 0 1.73777e-16
C222 victim_103 0 1.73777e-16
C223 victim_104 0 1.73777e-16
C224 victim_105 0 1.73777e-16
C225 victim_106 0 1.73777e-16
C226 victim_107 0 1.73777e-16
C227 victim_receiver_3_GATE_N 0 8.68885e-17
C228 victim_109 0 3.25514e-16
C229 victim_110 0 3.25514e-16
C230 victim_111 0 3.25514e-16
C231 victim_112 0 3.25514e-16
C232 victim_113 0 3.25514e-16
C233 victim_114 0 3.25514e-16
C234 victim_115 0 3.25514e-16
C235 victim_receiver_1_CLK 0 1.62757e-16
C236 victim_116 0 3.25514e-16
C237 victim_receiver_2_GATE_N 0 1.62757e-16
* aggressor
R238 aggressor_driver_Q aggressor_1 2.2
R239 aggressor_1 aggressor_2 2.2
R240 aggressor_2 aggressor_3 2.2
R241 aggressor_3 aggressor_4 2.2
R242 aggressor_4 aggressor_5 2.2
R243 aggressor_5 aggressor_6 2.2
R244 aggressor_6 aggressor_7 2.2
R245 aggressor_7 aggressor_8 2.2
R246 aggressor_8 aggressor_9 2.2
R247 aggressor_9 aggressor_10 2.2
R248 aggressor_10 aggressor_11 2.2
R249 aggressor_11 aggressor_12 2.2
R250 aggressor_12 aggressor_13 2.2
R251 aggressor_13 aggressor_14 2.2
R252 aggressor_14 aggressor_15 2.2
R253 aggressor_15 aggressor_16 2.2
R254 aggressor_16 aggressor_17 2.2
R255 aggressor_17 aggressor_18 2.2
R256 aggressor_18 aggressor_19 2.2
R257 aggressor_19 aggressor_20 2.2
R258 aggressor_20 aggressor_21 2.2
R259 aggressor_21 aggressor_22 2.2
R260 aggressor_22 aggressor_23 2.2
R261 aggressor_23 aggressor_24 2.2
R262 aggressor_24 aggressor_25 2.2
R263 aggressor_25 aggressor_26 2.2
R264 aggressor_26 aggressor_27 2.2
R265 aggressor_27 aggressor_28 2.2
R266 aggressor_28 aggressor_29 2.2
R267 aggressor_29 aggressor_30 2.2
R268 aggressor_30 aggressor_31 2.2
R269 aggressor_31 aggressor_32 2.2
R270 aggressor_32 aggressor_33 2.2
R271 aggressor_33 aggressor_34 2.2
R272 aggressor_34 aggressor_35 2.2
R273 aggressor_35 aggressor_36 2.2
R274 aggressor_36 aggressor_37 2.2
R275 aggressor_37 aggressor_38 2.2
R276 aggressor_38 aggressor_39 2.2
R277 aggressor_39 aggressor_40 2.2
R278 aggressor_40 aggressor_41 2.2
R279 aggressor_41 aggressor_42 2.2
R280 aggressor_42 aggressor_43 2.2
R281 aggressor_43 aggressor_44 2.2
R282 aggressor_44 aggressor_45 2.2
R283 aggressor_45 aggressor_46 2.2
R284 aggressor_46 aggressor_47 2.2
R285 aggressor_47 aggressor_48 2.2
R286 aggressor_48 aggressor_49 2.2
R287 aggressor_49 aggressor_50 2.2
R288 aggressor_50 aggressor_51 2.2
R289 aggressor_51 aggressor_52 2.2
R290 aggressor_52 aggressor_53 2.2
R291 aggressor_53 aggressor_receiver_D 2.2
C292 aggressor_driver_Q 0 8.68885e-17
C293 aggressor_1 0 1.73777e-16
C294 aggressor_2 0 1.73777e-16
C295 aggressor_3 0 1.73777e-16
C296 aggressor_4 0 1.73777e-16
C297 aggressor_5 0 1.73777e-16
C298 aggressor_6 0 1.73777e-16
C299 aggressor_7 0 1.73777e-16
C300 aggressor_8 0 1.73777e-16
C301 aggressor_9 0 1.73777e-16
C302 aggressor_10 0 1.73777e-16
C303 aggressor_11 0 1.73777e-16
C304 aggressor_12 0 1.73777e-16
C305 aggressor_13 0 1.73777e-16
C306 aggressor_14 0 1.73777e-16
C307 aggressor_15 0 1.73777e-16
C308 aggressor_16 0 1.73777e-16
C309 aggressor_17 0 1.73777e-16
C310 aggressor_18 0 1.73777e-16
C311 aggressor_19 0 1.73777e-16
C312 aggressor_20 0 1.73777e-16
C313 aggressor_21 0 1.73777e-16
C314 aggressor_22 0 1.73777e-16
C315 aggressor_23 0 1.73777e-16
C316 aggressor_24 0 1.73777e-16
C317 aggressor_25 0 1.73777e-16
C318 aggressor_26 0 1.73777e-16
C319 aggressor_27 0 1.73777e-16
C320 aggressor_28 0 1.73777e-16
C321 aggressor_29 0 1.73777e-16
C322 aggressor_30 0 1.73777e-16
C323 aggressor_31 0 1.73777e-16
C324 aggressor_32 0 1.73777e-16
C325 aggressor_33 0 1.73777e-16
C326 aggressor_34 0 1.73777e-16
C327 aggressor_35 0 1.73777e-16
C328 aggressor_36 0 1.73777e-16
C329 aggressor_37 0 1.73777e-16
C330 aggressor_38 0 1.73777e-16
C331 aggressor_39 0 1.73777e-16
C332 aggressor_40 0 1.73777e-16
C333 aggressor_41 0 1.73777e-16
C334 aggressor_42 0 1.73777e-16
C335 aggressor_43 0 1.73777e-16
C336 aggressor_44 0 1.73777e-16
C337 aggressor_45 0 1.73777e-16
C338 aggressor_46 0 1.73777e-16
C339 aggressor_47 0 1.73777e-16
C340 aggressor_48 0 1.73777e-16
C341 aggressor_49 0 1.73777e-16
C342 aggressor_50 0 1.73777e-16
C343 aggressor_51 0 1.73777e-16
C344 aggressor_52 0 1.73777e-16
C345 aggressor_53 0 1.73777e-16
C346 aggressor_receiver_D 0 8.68885e-17
* coupling
C347 victim_54 aggressor_driver_Q 5.70894e-16
C348 victim_55 aggressor_1 1.14179e-15
C349 victim_56 aggressor_2 1.14179e-15
C350 victim_57 aggressor_3 1.14179e-15
C351 victim_58 aggressor_4 1.14179e-15
C352 victim_59 aggressor_5 1.14179e-15
C353 victim_60 aggressor_6 1.14179e-15
C354 victim_61 aggressor_7 1.14179e-15
C355 victim_62 aggressor_8 1.14179e-15
C356 victim_63 aggressor_9 1.14179e-15
C357 victim_64 aggressor_10 1.14179e-15
C358 victim_65 aggressor_11 1.14179e-15
C359 victim_66 aggressor_12 1.14179e-15
C360 victim_67 aggressor_13 1.14179e-15
C361 victim_68 aggressor_14 1.14179e-15
C362 victim_69 aggressor_15 1.14179e-15
C363 victim_70 aggressor_16 1.14179e-15
C364 victim_71 aggressor_17 1.14179e-15
C365 victim_72 aggressor_18 1.14179e-15
C366 victim_73 aggressor_19 1.14179e-15
C367 victim_74 aggressor_20 1.14179e-15
C368 victim_75 aggressor_21 1.14179e-15
C369 victim_76 aggressor_22 1.14179e-15
C370 victim_77 aggressor_23 1.14179e-15
C371 victim_78 aggressor_24 1.14179e-15
C372 victim_79 aggressor_25 1.14179e-15
C373 victim_80 aggressor_26 1.14179e-15
C374 victim_81 aggressor_27 1.14179e-15
C375 victim_82 aggressor_28 1.14179e-15
C376 victim_83 aggressor_29 1.14179e-15
C377 victim_84 aggressor_30 1.14179e-15
C378 victim_85 aggressor_31 1.14179e-15
C379 victim_86 aggressor_32 1.14179e-15
C380 victim_87 aggressor_33 1.14179e-15
C381 victim_88 aggressor_34 1.14179e-15
C382 victim_89 aggressor_35 1.14179e-15
C383 victim_90 aggressor_36 1.14179e-15
C384 victim_91 aggressor_37 1.14179e-15
C385 victim_92 aggressor_38 1.14179e-15
C386 victim_93 aggressor_39 1.14179e-15
C387 victim_94 aggressor_40 1.14179e-15
C388 victim_95 aggressor_41 1.14179e-15
C389 victim_96 aggressor_42 1.14179e-15
C390 victim_97 aggressor_43 1.14179e-15
C391 victim_98 aggressor_44 1.14179e-15
C392 victim_99 aggressor_45 1.14179e-15
C393 victim_100 aggressor_46 1.14179e-15
C394 victim_101 aggressor_47 1.14179e-15
C395 victim_102 aggressor_48 1.14179e-15
C396 victim_103 aggressor_49 1.14179e-15
C397 victim_104 aggressor_50 1.14179e-15
C398 victim_105 aggressor_51 1.14179e-15
C399 victim_106 aggressor_52 1.14179e-15
C400 victim_107 aggressor_53 1.14179e-15
C401 victim_receiver_3_GATE_N aggressor_receiver_D 5.70894e-16
.ends coupled_net
