* metal3_double_near: victim and aggressor lines. Written by `wisket nets` from case.toml; do not edit.
.subckt coupled_net victim_driver_Q victim_receiver_1_D aggressor_driver_Q aggressor_receiver_D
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
R108 victim_107 victim_108 2.2
R109 victim_108 victim_109 2.2
R110 victim_109 victim_110 2.2
R111 victim_110 victim_111 2.2
R112 victim_111 victim_112 2.2
R113 victim_112 victim_113 2.2
R114 victim_113 victim_114 2.2
R115 victim_114 victim_115 2.2
R116 victim_115 victim_116 2.2
R117 victim_116 victim_117 2.2
R118 victim_117 victim_118 2.2
R119 victim_118 victim_119 2.2
R120 victim_119 victim_120 2.2
R121 victim_120 victim_121 2.2
R122 victim_121 victim_122 2.2
R123 victim_122 victim_123 2.2
R124 victim_123 victim_124 2.2
R125 victim_124 victim_125 2.2
R126 victim_125 victim_126 2.2
R127 victim_126 victim_127 2.2
R128 victim_127 victim_128 2.2
R129 victim_128 victim_129 2.2
R130 victim_129 victim_130 2.2
R131 victim_130 victim_131 2.2
R132 victim_131 victim_132 2.2
R133 victim_132 victim_133 2.2
R134 victim_133 victim_134 2.2
R135 victim_134 victim_135 2.2
R136 victim_135 victim_136 2.2
R137 victim_136 victim_137 2.2
R138 victim_137 victim_138 2.2
R139 victim_138 victim_139 2.2
R140 victim_139 victim_140 2.2
R141 victim_140 victim_141 2.2
R142 victim_141 victim_142 2.2
R143 victim_142 victim_143 2.2
R144 victim_143 victim_144 2.2
R145 victim_144 victim_145 2.2
R146 victim_145 victim_receiver_1_D 2.2
C147 victim_driver_Q 0 8.93873e-17
C148 victim_1 0 1.78775e-16
C149 victim_2 0 1.78775e-16
C150 victim_3 0 1.78775e-16
C151 victim_4 0 1.78775e-16
C152 victim_5 0 1.78775e-16
C153 victim_6 0 1.78775e-16
C154 victim_7 0 1.78775e-16
C155 victim_8 0 1.78775e-16
C156 victim_9 0 1.78775e-16
C157 victim_10 0 1.78775e-16
C158 victim_11 0 1.78775e-16
C159 victim_12 0 1.78775e-16
C160 victim_13 0 1.78775e-16
C161 victim_14 0 1.78775e-16
C162 victim_15 0 1.78775e-16
C163 victim_16 0 1.78775e-16
C164 victim_17 0 1.78775e-16
C165 victim_18 0 1.78775e-16
C166 victim_19 0 1.78775e-16
C167 victim_20 0 1.78775e-16
C168 victim_21 0 1.78775e-16
C169 victim_22 0 1.78775e-16
C170 victim_23 0 1.78775e-16
C171 victim_24 0 1.78775e-16
C172 victim_25 0 1.78775e-16
C173 victim_26 0 1.78775e-16
C174 victim_27 0 1.78775e-16
C175 victim_28 0 1.78775e-16
C176 victim_29 0 1.78775e-16
C177 victim_30 0 1.78775e-16
C178 victim_31 0 1.78775e-16
C179 victim_32 0 1.78775e-16
C180 victim_33 0 1.78775e-16
C181 victim_34 0 1.78775e-16
C182 victim_35 0 1.78775e-16
C183 victim_36 0 1.78775e-16
C184 victim_37 0 1.78775e-16
C185 victim_38 0 1.78775e-16
C186 victim_39 0 1.78775e-16
C187 victim_40 0 1.78775e-16
C188 victim_41 0 1.78775e-16
C189 victim_42 0 1.78775e-16
C190 victim_43 0 1.78775e-16
C191 victim_44 0 1.78775e-16
C192 victim_45 0 1.78775e-16
C193 victim_46 0 1.78775e-16
C194 victim_47 0 1.78775e-16
C195 victim_48 0 1.78775e-16
C196 victim_49 0 1.78775e-16
C197 victim_50 0 1.78775e-16
C198 victim_51 0 1.78775e-16
C199 victim_52 0 1.78775e-16
C200 victim_53 0 1.78775e-16
C201 victim_54 0 1.78775e-16
C202 victim_55 0 1.78775e-16
C203 victim_56 0 1.78775e-16
C204 victim_57 0 1.78775e-16
C205 victim_58 0 1.78775e-16
C206 victim_59 0 1.78775e-16
C207 victim_60 0 1.78775e-16
C208 victim_61 0 1.78775e-16
C209 victim_62 0 1.78775e-16
C210 victim_63 0 1.78775e-16
C211 victim_64 0 1.78775e-16
C212 victim_65 0 1.78775e-16
C213 victim_66 0 1.78775e-16
C214 victim_67 0 1.78775e-16
C215 victim_68 0 1.78775e-16
C216 victim_69 0 1.78775e-16
C217 victim_70 0 1.78775e-16
C218 victim_71 0 1.78775e-16
C219 victim_72 0 1.78775e-16
C220 victim_73 0 2.52144e-16
C221 victim_74 0 3.25514e-16
C222 victim_75 0 3.25514e-16
C223 victim_76 0 3.25514e-16
C224 victim_77 0 3.25514e-16
C225 victim_78 0 3.25514e-16
C226 victim_79 0 3.25514e-16
C227 victim_80 0 3.25514e-16
C228 victim_81 0 3.25514e-16
C229 victim_82 0 3.25514e-16
C230 victim_83 0 3.25514e-16
C231 victim_84 0 3.25514e-16
C232 victim_85 0 3.25514e-16
C233 victim_86 0 3.25514e-16
C234 victim_87 0 3.25514e-16
C235 victim_88 0 3.25514e-16
C236 victim_89 0 3.25514e-16
C237 victim_90 0 3.25514e-16
C238 victim_91 0 3.25514e-16
C239 victim_92 0 3.25514e-16
C240 victim_93 0 3.25514e-16
C241 victim_94 0 3.25514e-16
C242 victim_95 0 3.25514e-16
C243 victim_96 0 3.25514e-16
C244 victim_97 0 3.25514e-16
C245 victim_98 0 3.25514e-16
C246 victim_99 0 3.25514e-16
C247 victim_100 0 3.25514e-16
C248 victim_101 0 3.25514e-16
C249 victim_102 0 3.25514e-16
C250 victim_103 0 3.25514e-16
C251 victim_104 0 3.25514e-16
C252 victim_105 0 3.25514e-16
C253 victim_106 0 3.25514e-16
C254 victim_107 0 3.25514e-16
C255 victim_108 0 3.25514e-16
C256 victim_109 0 3.25514e-16
C257 victim_110 0 3.25514e-16
C258 victim_111 0 3.25514e-16
C259 victim_112 0 3.25514e-16
C260 victim_113 0 3.25514e-16
C261 victim_114 0 3.25514e-16
C262 victim_115 0 3.25514e-16
C263 victim_116 0 3.25514e-16
C264 victim_117 0 3.25514e-16
C265 victim_118 0 3.25514e-16
C266 victim_119 0 3.25514e-16
C267 victim_120 0 3.25514e-16
C268 victim_121 0 3.25514e-16
C269 victim_122 0 3.25514e-16
C270 victim_123 0 3.25514e-16
C271 victim_124 0 3.25514e-16
C272 victim_125 0 3.25514e-16
C273 victim_126 0 3.25514e-16
C274 victim_127 0 3.25514e-16
C275 victim_128 0 3.25514e-16
C276 victim_129 0 3.25514e-16
C277 victim_130 0 3.25514e-16
C278 victim_131 0 3.25514e-16
C279 victim_132 0 3.25514e-16
C280 victim_133 0 3.25514e-16
C281 victim_134 0 3.25514e-16
C282 victim_135 0 3.25514e-16
C283 victim_136 0 3.25514e-16
C284 victim_137 0 3.25514e-16
C285 victim_138 0 3.25514e-16
C286 victim_139 0 3.25514e-16
C287 victim_140 0 3.25514e-16
C288 victim_141 0 3.25514e-16
C289 victim_142 0 3.25514e-16
C290 victim_143 0 3.25514e-16
C291 victim_144 0 3.25514e-16
C292 victim_145 0 3.25514e-16
C293 victim_receiver_1_D 0 1.62757e-16
* aggressor
R294 aggressor_driver_Q aggressor_1 2.2
R295 aggressor_1 aggressor_2 2.2
R296 aggressor_2 aggressor_3 2.2
R297 aggressor_3 aggressor_4 2.2
R298 aggressor_4 aggressor_5 2.2
R299 aggressor_5 aggressor_6 2.2
R300 aggressor_6 aggressor_7 2.2
R301 aggressor_7 aggressor_8 2.2
R302 aggressor_8 aggressor_9 2.2
R303 aggressor_9 aggressor_10 2.2
R304 aggressor_10 aggressor_11 2.2
R305 aggressor_11 aggressor_12 2.2
R306 aggressor_12 aggressor_13 2.2
R307 aggressor_13 aggressor_14 2.2
R308 aggressor_14 aggressor_15 2.2
R309 aggressor_15 aggressor_16 2.2
R310 aggressor_16 aggressor_17 2.2
R311 aggressor_17 aggressor_18 2.2
R312 aggressor_18 aggressor_19 2.2
R313 aggressor_19 aggressor_20 2.2
R314 aggressor_20 aggressor_21 2.2
R315 aggressor_21 aggressor_22 2.2
R316 aggressor_22 aggressor_23 2.2
R317 aggressor_23 aggressor_24 2.2
R318 aggressor_24 aggressor_25 2.2
R319 aggressor_25 aggressor_26 2.2
R320 aggressor_26 aggressor_27 2.2
R321 aggressor_27 aggressor_28 2.2
R322 aggressor_28 aggressor_29 2.2
R323 aggressor_29 aggressor_30 2.2
R324 aggressor_30 aggressor_31 2.2
R325 aggressor_31 aggressor_32 2.2
R326 aggressor_32 aggressor_33 2.2
R327 aggressor_33 aggressor_34 2.2
R328 aggressor_34 aggressor_35 2.2
R329 aggressor_35 aggressor_36 2.2
R330 aggressor_36 aggressor_37 2.2
R331 aggressor_37 aggressor_38 2.2
R332 aggressor_38 aggressor_39 2.2
R333 aggressor_39 aggressor_40 2.2
R334 aggressor_40 aggressor_41 2.2
R335 aggressor_41 aggressor_42 2.2
R336 aggressor_42 aggressor_43 2.2
R337 aggressor_43 aggressor_44 2.2
R338 aggressor_44 aggressor_45 2.2
R339 aggressor_45 aggressor_46 2.2
R340 aggressor_46 aggressor_47 2.2
R341 aggressor_47 aggressor_48 2.2
R342 aggressor_48 aggressor_49 2.2
R343 aggressor_49 aggressor_50 2.2
R344 aggressor_50 aggressor_51 2.2
R345 aggressor_51 aggressor_52 2.2
R346 aggressor_52 aggressor_53 2.2
R347 aggressor_53 aggressor_54 2.2
R348 aggressor_54 aggressor_55 2.2
R349 aggressor_55 aggressor_56 2.2
R350 aggressor_56 aggressor_57 2.2
R351 aggressor_57 aggressor_58 2.2
R352 aggressor_58 aggressor_59 2.2
R353 aggressor_59 aggressor_60 2.2
R354 aggressor_60 aggressor_61 2.2
R355 aggressor_61 aggressor_62 2.2
R356 aggressor_62 aggressor_63 2.2
R357 aggressor_63 aggressor_64 2.2
R358 aggressor_64 aggressor_65 2.2
R359 aggressor_65 aggressor_66 2.2
R360 aggressor_66 aggressor_67 2.2
R361 aggressor_67 aggressor_68 2.2
R362 aggressor_68 aggressor_69 2.2
R363 aggressor_69 aggressor_70 2.2
R364 aggressor_70 aggressor_71 2.2
R365 aggressor_71 aggressor_72 2.2
R366 aggressor_72 aggressor_receiver_D 2.2
C367 aggressor_driver_Q 0 8.93873e-17
C368 aggressor_1 0 1.78775e-16
C369 aggressor_2 0 1.78775e-16
C370 aggressor_3 0 1.78775e-16
C371 aggressor_4 0 1.78775e-16
C372 aggressor_5 0 1.78775e-16
C373 aggressor_6 0 1.78775e-16
C374 aggressor_7 0 1.78775e-16
C375 aggressor_8 0 1.78775e-16
C376 aggressor_9 0 1.78775e-16
C377 aggressor_10 0 1.78775e-16
C378 aggressor_11 0 1.78775e-16
C379 aggressor_12 0 1.78775e-16
C380 aggressor_13 0 1.78775e-16
C381 aggressor_14 0 1.78775e-16
C382 aggressor_15 0 1.78775e-16
C383 aggressor_16 0 1.78775e-16
C384 aggressor_17 0 1.78775e-16
C385 aggressor_18 0 1.78775e-16
C386 aggressor_19 0 1.78775e-16
C387 aggressor_20 0 1.78775e-16
C388 aggressor_21 0 1.78775e-16
C389 aggressor_22 0 1.78775e-16
C390 aggressor_23 0 1.78775e-16
C391 aggressor_24 0 1.78775e-16
C392 aggressor_25 0 1.78775e-16
C393 aggressor_26 0 1.78775e-16
C394 aggressor_27 0 1.78775e-16
C395 aggressor_28 0 1.78775e-16
C396 aggressor_29 0 1.78775e-16
C397 aggressor_30 0 1.78775e-16
C398 aggressor_31 0 1.78775e-16
C399 aggressor_32 0 1.78775e-16
C400 aggressor_33 0 1.78775e-16
C401 aggressor_34 0 1.78775e-16
C402 aggressor_35 0 1.78775e-16
C403 aggressor_36 0 1.78775e-16
C404 aggressor_37 0 1.78775e-16
C405 aggressor_38 0 1.78775e-16
C406 aggressor_39 0 1.78775e-16
C407 aggressor_40 0 1.78775e-16
C408 aggressor_41 0 1.78775e-16
C409 aggressor_42 0 1.78775e-16
C410 aggressor_43 0 1.78775e-16
C411 aggressor_44 0 1.78775e-16
C412 aggressor_45 0 1.78775e-16
C413 aggressor_46 0 1.78775e-16
C414 aggressor_47 0 1.78775e-16
C415 aggressor_48 0 1.78775e-16
C416 aggressor_49 0 1.78775e-16
C417 aggressor_50 0 1.78775e-16
C418 aggressor_51 0 1.78775e-16
C419 aggressor_52 0 1.78775e-16
C420 aggressor_53 0 1.78775e-16
C421 aggressor_54 0 1.78775e-16
C422 aggressor_55 0 1.78775e-16
C423 aggressor_56 0 1.78775e-16
C424 aggressor_57 0 1.78775e-16
C425 aggressor_58 0 1.78775e-16
C426 aggressor_59 0 1.78775e-16
C427 aggressor_60 0 1.78775e-16
C428 aggressor_61 0 1.78775e-16
C429 aggressor_62 0 1.78775e-16
C430 aggressor_63 0 1.78775e-16
C431 aggressor_64 0 1.78775e-16
C432 aggressor_65 0 1.78775e-16
C433 aggressor_66 0 1.78775e-16
C434 aggressor_67 0 1.78775e-16
C435 aggressor_68 0 1.78775e-16
C436 aggressor_69 0 1.78775e-16
C437 aggressor_70 0 1.78775e-16
C438 aggressor_71 0 1.78775e-16
C439 aggressor_72 0 1.78775e-16
C440 aggressor_receiver_D 0 8.93873e-17
* coupling
C441 victim_73 aggressor_driver_Q 2.51193e-16
C442 victim_72 aggressor_1 5.02387e-16
C443 victim_71 aggressor_2 5.02387e-16
C444 victim_70 aggressor_3 5.02387e-16
C445 victim_69 aggressor_4 5.02387e-16
C446 victim_68 aggressor_5 5.02387e-16
C447 victim_67 aggressor_6 5.02387e-16
C448 victim_66 aggressor_7 5.02387e-16
C449 victim_65 aggressor_8 5.02387e-16
C450 victim_64 aggressor_9 5.02387e-16
C451 victim_63 aggressor_10 5.02387e-16
C452 victim_62 aggressor_11 5.02387e-16
C453 victim_61 aggressor_12 5.02387e-16
C454 victim_60 aggressor_13 5.02387e-16
C455 victim_59 aggressor_14 5.02387e-16
C456 victim_58 aggressor_15 5.02387e-16
C457 victim_57 aggressor_16 5.02387e-16
C458 victim_56 aggressor_17 5.02387e-16
C459 victim_55 aggressor_18 5.02387e-16
C460 victim_54 aggressor_19 5.02387e-16
C461 victim_53 aggressor_20 5.02387e-16
C462 victim_52 aggressor_21 5.02387e-16
C463 victim_51 aggressor_22 5.02387e-16
C464 victim_50 aggressor_23 5.02387e-16
C465 victim_49 aggressor_24 5.02387e-16
C466 victim_48 aggressor_25 5.02387e-16
C467 victim_47 aggressor_26 5.02387e-16
C468 victim_46 aggressor_27 5.02387e-16
C469 victim_45 aggressor_28 5.02387e-16
C470 victim_44 aggressor_29 5.02387e-16
C471 victim_43 aggressor_30 5.02387e-16
C472 victim_42 aggressor_31 5.02387e-16
C473 victim_41 aggressor_32 5.02387e-16
C474 victim_40 aggressor_33 5.02387e-16
C475 victim_39 aggressor_34 5.02387e-16
C476 victim_38 aggressor_35 5.02387e-16
C477 victim_37 aggressor_36 5.02387e-16
C478 victim_36 aggressor_37 5.02387e-16
C479 victim_35 aggressor_38 5.02387e-16
C480 victim_34 aggressor_39 5.02387e-16
C481 victim_33 aggressor_40 5.02387e-16
C482 victim_32 aggressor_41 5.02387e-16
C483 victim_31 aggressor_42 5.02387e-16
C484 victim_30 aggressor_43 5.02387e-16
C485 victim_29 aggressor_44 5.02387e-16
C486 victim_28 aggressor_45 5.02387e-16
C487 victim_27 aggressor_46 5.02387e-16
C488 victim_26 aggressor_47 5.02387e-16
C489 victim_25 aggressor_48 5.02387e-16
C490 victim_24 aggressor_49 5.02387e-16
C491 victim_23 aggressor_50 5.02387e-16
C492 victim_22 aggressor_51 5.02387e-16
C493 victim_21 aggressor_52 5.02387e-16
C494 victim_20 aggressor_53 5.02387e-16
C495 victim_19 aggressor_54 5.02387e-16
C496 victim_18 aggressor_55 5.02387e-16
C497 victim_17 aggressor_56 5.02387e-16
C498 victim_16 aggressor_57 5.02387e-16
C499 victim_15 aggressor_58 5.02387e-16
C500 victim_14 aggressor_59 5.02387e-16
C501 victim_13 aggressor_60 5.02387e-16
C502 victim_12 aggressor_61 5.02387e-16
C503 victim_11 aggressor_62 5.02387e-16
C504 victim_10 aggressor_63 5.02387e-16
C505 victim_9 aggressor_64 5.02387e-16
C506 victim_8 aggressor_65 5.02387e-16
C507 victim_7 aggressor_66 5.02387e-16
C508 victim_6 aggressor_67 5.02387e-16
C509 victim_5 aggressor_68 5.02387e-16
C510 victim_4 aggressor_69 5.02387e-16
C511 victim_3 aggressor_70 5.02387e-16
C512 victim_2 aggressor_71 5.02387e-16
C513 victim_1 aggressor_72 5.02387e-16
C514 victim_driver_Q aggressor_receiver_D 2.51193e-16
.ends coupled_net
