* metal5_min_far: victim and aggressor lines. Written by `wisket nets` from case.toml; do not edit.
.subckt coupled_net victim_driver_Q victim_receiver_1_D victim_receiver_2_GATE victim_receiver_3_GATE aggressor_driver_Q aggressor_receiver_D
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
R146 victim_145 victim_146 2.2
R147 victim_146 victim_147 2.2
R148 victim_147 victim_148 2.2
R149 victim_148 victim_149 2.2
R150 victim_149 victim_150 2.2
R151 victim_150 victim_151 2.2
R152 victim_151 victim_152 2.2
R153 victim_152 victim_153 2.2
R154 victim_153 victim_154 2.2
R155 victim_154 victim_155 2.2
R156 victim_155 victim_156 2.2
R157 victim_156 victim_157 2.2
R158 victim_157 victim_158 2.2
R159 victim_158 victim_159 2.2
R160 victim_159 victim_160 2.2
R161 victim_160 victim_161 2.2
R162 victim_161 victim_162 2.2
R163 victim_162 victim_163 2.2
R164 victim_163 victim_164 2.2
R165 victim_164 victim_165 2.2
R166 victim_165 victim_166 2.2
R167 victim_166 victim_167 2.2
R168 victim_167 victim_receiver_3_GATE 2.2
R169 victim_48 victim_169 2.2
R170 victim_169 victim_170 2.2
R171 victim_170 victim_171 2.2
R172 victim_171 victim_172 2.2
R173 victim_172 victim_173 2.2
R174 victim_173 victim_174 2.2
R175 victim_174 victim_175 2.2
R176 victim_175 victim_176 2.2
R177 victim_176 victim_receiver_1_D 2.2
R178 victim_121 victim_177 2.2
R179 victim_177 victim_178 2.2
R180 victim_178 victim_179 2.2
R181 victim_179 victim_180 2.2
R182 victim_180 victim_181 2.2
R183 victim_181 victim_182 2.2
R184 victim_182 victim_183 2.2
R185 victim_183 victim_184 2.2
R186 victim_184 victim_receiver_2_GATE 2.2
C187 victim_driver_Q 0 1.41203e-16
C188 victim_1 0 2.82406e-16
C189 victim_2 0 2.82406e-16
C190 victim_3 0 2.82406e-16
C191 victim_4 0 2.82406e-16
C192 victim_5 0 2.82406e-16
C193 victim_6 0 2.82406e-16
C194 victim_7 0 2.82406e-16
C195 victim_8 0 2.82406e-16
C196 victim_9 0 2.82406e-16
C197 victim_10 0 2.82406e-16
C198 victim_11 0 2.82406e-16
C199 victim_12 0 2.82406e-16
C200 victim_13 0 2.82406e-16
C201 victim_14 0 2.82406e-16
C202 victim_15 0 2.82406e-16
C203 victim_16 0 2.82406e-16
C204 victim_17 0 2.82406e-16
C205 victim_18 0 2.82406e-16
C206 victim_19 0 2.82406e-16
C207 victim_20 0 2.82406e-16
C208 victim_21 0 2.82406e-16
C209 victim_22 0 2.82406e-16
C210 victim_23 0 2.82406e-16
C211 victim_24 0 2.82406e-16
C212 victim_25 0 2.82406e-16
C213 victim_26 0 2.82406e-16
C214 victim_27 0 2.82406e-16
C215 victim_28 0 2.82406e-16
C216 victim_29 0 2.82406e-16
C217 victim_30 0 2.82406e-16
C218 victim_31 0 2.82406e-16
C219 victim_32 0 2.82406e-16
C220 victim_33 0 2.82406e-16
C221 victim_34 0 2.82406e-16
C222 victim_35 0 2.82406e-16
C223 victim_36 0 2.82406e-16
C224 victim_37 0 2.82406e-16
C225 victim_38 0 2.82406e-16
C226 victim_39 0 2.82406e-16
C227 victim_40 0 2.82406e-16
C228 victim_41 0 2.82406e-16
C229 victim_42 0 2.82406e-16
C230 victim_43 0 2.82406e-16
C231 victim_44 0 2.82406e-16
C232 victim_45 0 2.82406e-16
C233 victim_46 0 2.82406e-16
C234 victim_47 0 2.82406e-16
C235 victim_48 0 4.23609e-16
C236 victim_49 0 2.82406e-16
C237 victim_50 0 2.82406e-16
C238 victim_51 0 2.82406e-16
C239 victim_52 0 2.82406e-16
C240 victim_53 0 2.82406e-16
C241 victim_54 0 2.82406e-16
C242 victim_55 0 2.82406e-16
C243 victim_56 0 2.82406e-16
C244 victim_57 0 2.82406e-16
C245 victim_58 0 2.82406e-16
C246 victim_59 0 2.82406e-16
C247 victim_60 0 2.82406e-16
C248 victim_61 0 2.82406e-16
C249 victim_62 0 2.82406e-16
C250 victim_63 0 2.82406e-16
C251 victim_64 0 2.82406e-16
C252 victim_65 0 2.82406e-16
C253 victim_66 0 2.82406e-16
C254 victim_67 0 2.82406e-16
C255 victim_68 0 2.82406e-16
C256 victim_69 0 2.82406e-16
C257 victim_70 0 2.82406e-16
C258 victim_71 0 2.82406e-16
C259 victim_72 0 2.82406e-16
C260 victim_73 0 2.82406e-16
C261 victim_74 0 2.82406e-16
C262 victim_75 0 2.82406e-16
C263 victim_76 0 2.82406e-16
C264 victim_77 0 2.82406e-16
C265 victim_78 0 2.82406e-16
C266 victim_79 0 2.82406e-16
C267 victim_80 0 2.82406e-16
C268 victim_81 0 2.82406e-16
C269 victim_82 0 2.82406e-16
C270 victim_83 0 2.82406e-16
C271 victim_84 0 2.14901e-16
C272 victim_85 0 1.47396e-16
C273 victim_86 0 1.47396e-16
C274 victim_87 0 1.47396e-16
C275 victim_88 0 1.47396e-16
C276 victim_89 0 1.47396e-16
C277 victim_90 0 1.47396e-16
C278 victim_91 0 1.47396e-16
C279 victim_92 0 1.47396e-16
C280 victim_93 0 1.47396e-16
C281 victim_94 0 1.47396e-16
C282 victim_95 0 1.47396e-16
C283 victim_96 0 1.47396e-16
C284 victim_97 0 1.47396e-16
C285 victim_98 0 1.47396e-16
C286 victim_99 0 1.47396e-16
C287 victim_100 0 1.47396e-16
C288 victim_101 0 1.47396e-16
C289 victim_102 0 1.47396e-16
C290 victim_103 0 1.47396e-16
C291 victim_104 0 1.47396e-16
C292 victim_105 0 1.47396e-16
C293 victim_106 0 1.47396e-16
C294 victim_107 0 1.47396e-16
C295 victim_108 0 1.47396e-16
C296 victim_109 0 1.47396e-16
C297 victim_110 0 1.47396e-16
C298 victim_111 0 1.47396e-16
C299 victim_112 0 1.47396e-16
C300 victim_113 0 1.47396e-16
C301 victim_114 0 1.47396e-16
C302 victim_115 0 1.47396e-16
C303 victim_116 0 1.47396e-16
C304 victim_117 0 1.47396e-16
C305 victim_118 0 1.47396e-16
C306 victim_119 0 1.47396e-16
C307 victim_120 0 1.47396e-16
C308 victim_121 0 2.88599e-16
C309 victim_122 0 1.47396e-16
C310 victim_123 0 1.47396e-16
C311 victim_124 0 1.47396e-16
C312 victim_125 0 1.47396e-16
C313 victim_126 0 1.47396e-16
C314 victim_127 0 1.47396e-16
C315 victim_128 0 1.47396e-16
C316 victim_129 0 1.47396e-16
C317 victim_130 0 1.47396e-16
C318 victim_131 0 1.47396e-16
C319 victim_132 0 1.47396e-16
C320 victim_133 0 1.47396e-16
C321 victim_134 0 1.47396e-16
C322 victim_135 0 1.47396e-16
C323 victim_136 0 1.47396e-16
C324 victim_137 0 1.47396e-16
C325 victim_138 0 1.47396e-16
C326 victim_139 0 1.47396e-16
C327 victim_140 0 1.47396e-16
C328 victim_141 0 1.47396e-16
C329 victim_142 0 1.47396e-16
C330 victim_143 0 1.47396e-16
C331 victim_144 0 1.47396e-16
C332 victim_145 0 1.47396e-16
C333 victim_146 0 1.47396e-16
C334 victim_147 0 1.47396e-16
C335 victim_148 0 1.47396e-16
C336 victim_149 0 1.47396e-16
C337 victim_150 0 1.47396e-16
C338 victim_151 0 1.47396e-16
C339 victim_152 0 1.47396e-16
C340 victim_153 0 1.47396e-16
C341 victim_154 0 1.47396e-16
C342 victim_155 0 1.47396e-16
C343 victim_156 0 1.47396e-16
C344 victim_157 0 1.47396e-16
C345 victim_158 0 1.47396e-16
C346 victim_159 0 1.47396e-16
C347 victim_160 0 1.47396e-16
C348 victim_161 0 1.47396e-16
C349 victim_162 0 1.47396e-16
C350 victim_163 0 1.47396e-16
C351 victim_164 0 1.47396e-16
C352 victim_165 0 1.47396e-16
C353 victim_166 0 1.47396e-16
C354 victim_167 0 1.47396e-16
C355 victim_receiver_3_GATE 0 7.36982e-17
C356 victim_169 0 2.82406e-16
C357 victim_170 0 2.82406e-16
C358 victim_171 0 2.82406e-16
C359 victim_172 0 2.82406e-16
C360 victim_173 0 2.82406e-16
C361 victim_174 0 2.82406e-16
C362 victim_175 0 2.82406e-16
C363 victim_176 0 2.82406e-16
C364 victim_receiver_1_D 0 1.41203e-16
C365 victim_177 0 2.82406e-16
C366 victim_178 0 2.82406e-16
C367 victim_179 0 2.82406e-16
C368 victim_180 0 2.82406e-16
C369 victim_181 0 2.82406e-16
C370 victim_182 0 2.82406e-16
C371 victim_183 0 2.82406e-16
C372 victim_184 0 2.82406e-16
C373 victim_receiver_2_GATE 0 1.41203e-16
* aggressor
R374 aggressor_driver_Q aggressor_1 2.2
R375 aggressor_1 aggressor_2 2.2
R376 aggressor_2 aggressor_3 2.2
R377 aggressor_3 aggressor_4 2.2
R378 aggressor_4 aggressor_5 2.2
R379 aggressor_5 aggressor_6 2.2
R380 aggressor_6 aggressor_7 2.2
R381 aggressor_7 aggressor_8 2.2
R382 aggressor_8 aggressor_9 2.2
R383 aggressor_9 aggressor_10 2.2
R384 aggressor_10 aggressor_11 2.2
R385 aggressor_11 aggressor_12 2.2
R386 aggressor_12 aggressor_13 2.2
R387 aggressor_13 aggressor_14 2.2
R388 aggressor_14 aggressor_15 2.2
R389 aggressor_15 aggressor_16 2.2
R390 aggressor_16 aggressor_17 2.2
R391 aggressor_17 aggressor_18 2.2
R392 aggressor_18 aggressor_19 2.2
R393 aggressor_19 aggressor_20 2.2
R394 aggressor_20 aggressor_21 2.2
R395 aggressor_21 aggressor_22 2.2
R396 aggressor_22 aggressor_23 2.2
R397 aggressor_23 aggressor_24 2.2
R398 aggressor_24 aggressor_25 2.2
R399 aggressor_25 aggressor_26 2.2
R400 aggressor_26 aggressor_27 2.2
R401 aggressor_27 aggressor_28 2.2
R402 aggressor_28 aggressor_29 2.2
R403 aggressor_29 aggressor_30 2.2
R404 aggressor_30 aggressor_31 2.2
R405 aggressor_31 aggressor_32 2.2
R406 aggressor_32 aggressor_33 2.2
R407 aggressor_33 aggressor_34 2.2
R408 aggressor_34 aggressor_35 2.2
R409 aggressor_35 aggressor_36 2.2
R410 aggressor_36 aggressor_37 2.2
R411 aggressor_37 aggressor_38 2.2
R412 aggressor_38 aggressor_39 2.2
R413 aggressor_39 aggressor_40 2.2
R414 aggressor_40 aggressor_41 2.2
R415 aggressor_41 aggressor_42 2.2
R416 aggressor_42 aggressor_43 2.2
R417 aggressor_43 aggressor_44 2.2
R418 aggressor_44 aggressor_45 2.2
R419 aggressor_45 aggressor_46 2.2
R420 aggressor_46 aggressor_47 2.2
R421 aggressor_47 aggressor_48 2.2
R422 aggressor_48 aggressor_49 2.2
R423 aggressor_49 aggressor_50 2.2
R424 aggressor_50 aggressor_51 2.2
R425 aggressor_51 aggressor_52 2.2
R426 aggressor_52 aggressor_53 2.2
R427 aggressor_53 aggressor_54 2.2
R428 aggressor_54 aggressor_55 2.2
R429 aggressor_55 aggressor_56 2.2
R430 aggressor_56 aggressor_57 2.2
R431 aggressor_57 aggressor_58 2.2
R432 aggressor_58 aggressor_59 2.2
R433 aggressor_59 aggressor_60 2.2
R434 aggressor_60 aggressor_61 2.2
R435 aggressor_61 aggressor_62 2.2
R436 aggressor_62 aggressor_63 2.2
R437 aggressor_63 aggressor_64 2.2
R438 aggressor_64 aggressor_65 2.2
R439 aggressor_65 aggressor_66 2.2
R440 aggressor_66 aggressor_67 2.2
R441 aggressor_67 aggressor_68 2.2
R442 aggressor_68 aggressor_69 2.2
R443 aggressor_69 aggressor_70 2.2
R444 aggressor_70 aggressor_71 2.2
R445 aggressor_71 aggressor_72 2.2
R446 aggressor_72 aggressor_73 2.2
R447 aggressor_73 aggressor_74 2.2
R448 aggressor_74 aggressor_75 2.2
R449 aggressor_75 aggressor_76 2.2
R450 aggressor_76 aggressor_77 2.2
R451 aggressor_77 aggressor_78 2.2
R452 aggressor_78 aggressor_79 2.2
R453 aggressor_79 aggressor_80 2.2
R454 aggressor_80 aggressor_81 2.2
R455 aggressor_81 aggressor_82 2.2
R456 aggressor_82 aggressor_83 2.2
R457 aggressor_83 aggressor_receiver_D 2.2
C458 aggressor_driver_Q 0 7.36982e-17
C459 aggressor_1 0 1.47396e-16
C460 aggressor_2 0 1.47396e-16
C461 aggressor_3 0 1.47396e-16
C462 aggressor_4 0 1.47396e-16
C463 aggressor_5 0 1.47396e-16
C464 aggressor_6 0 1.47396e-16
C465 aggressor_7 0 1.47396e-16
C466 aggressor_8 0 1.47396e-16
C467 aggressor_9 0 1.47396e-16
C468 aggressor_10 0 1.47396e-16
C469 aggressor_11 0 1.47396e-16
C470 aggressor_12 0 1.47396e-16
C471 aggressor_13 0 1.47396e-16
C472 aggressor_14 0 1.47396e-16
C473 aggressor_15 0 1.47396e-16
C474 aggressor_16 0 1.47396e-16
C475 aggressor_17 0 1.47396e-16
C476 aggressor_18 0 1.47396e-16
C477 aggressor_19 0 1.47396e-16
C478 aggressor_20 0 1.47396e-16
C479 aggressor_21 0 1.47396e-16
C480 aggressor_22 0 1.47396e-16
C481 aggressor_23 0 1.47396e-16
C482 aggressor_24 0 1.47396e-16
C483 aggressor_25 0 1.47396e-16
C484 aggressor_26 0 1.47396e-16
C485 aggressor_27 0 1.47396e-16
C486 aggressor_28 0 1.47396e-16
C487 aggressor_29 0 1.47396e-16
C488 aggressor_30 0 1.47396e-16
C489 aggressor_31 0 1.47396e-16
C490 aggressor_32 0 1.47396e-16
C491 aggressor_33 0 1.47396e-16
C492 aggressor_34 0 1.47396e-16
C493 aggressor_35 0 1.47396e-16
C494 aggressor_36 0 1.47396e-16
C495 aggressor_37 0 1.47396e-16
C496 aggressor_38 0 1.47396e-16
C497 aggressor_39 0 1.47396e-16
C498 aggressor_40 0 1.47396e-16
C499 aggressor_41 0 1.47396e-16
C500 aggressor_42 0 1.47396e-16
C501 aggressor_43 0 1.47396e-16
C502 aggressor_44 0 1.47396e-16
C503 aggressor_45 0 1.47396e-16
C504 aggressor_46 0 1.47396e-16
C505 aggressor_47 0 1.47396e-16
C506 aggressor_48 0 1.47396e-16
C507 aggressor_49 0 1.47396e-16
C508 aggressor_50 0 1.47396e-16
C509 aggressor_51 0 1.47396e-16
C510 aggressor_52 0 1.47396e-16
C511 aggressor_53 0 1.47396e-16
C512 aggressor_54 0 1.47396e-16
C513 aggressor_55 0 1.47396e-16
C514 aggressor_56 0 1.47396e-16
C515 aggressor_57 0 1.47396e-16
C516 aggressor_58 0 1.47396e-16
C517 aggressor_59 0 1.47396e-16
C518 aggressor_60 0 1.47396e-16
C519 aggressor_61 0 1.47396e-16
C520 aggressor_62 0 1.47396e-16
C521 aggressor_63 0 1.47396e-16
C522 aggressor_64 0 1.47396e-16
C523 aggressor_65 0 1.47396e-16
C524 aggressor_66 0 1.47396e-16
C525 aggressor_67 0 1.47396e-16
C526 aggressor_68 0 1.47396e-16
C527 aggressor_69 0 1.47396e-16
C528 aggressor_70 0 1.47396e-16
C529 aggressor_71 0 1.47396e-16
C530 aggressor_72 0 1.47396e-16
C531 aggressor_73 0 1.47396e-16
C532 aggressor_74 0 1.47396e-16
C533 aggressor_75 0 1.47396e-16
C534 aggressor_76 0 1.47396e-16
C535 aggressor_77 0 1.47396e-16
C536 aggressor_78 0 1.47396e-16
C537 aggressor_79 0 1.47396e-16
C538 aggressor_80 0 1.47396e-16
C539 aggressor_81 0 1.47396e-16
C540 aggressor_82 0 1.47396e-16
C541 aggressor_83 0 1.47396e-16
C542 aggressor_receiver_D 0 7.36982e-17
* coupling
C543 victim_receiver_3_GATE aggressor_driver_Q 5.74989e-16
C544 victim_167 aggressor_1 1.14998e-15
C545 victim_166 aggressor_2 1.14998e-15
C546 victim_165 aggressor_3 1.14998e-15
C547 victim_164 aggressor_4 1.14998e-15
C548 victim_163 aggressor_5 1.14998e-15
C549 victim_162 aggressor_6 1.14998e-15
C550 victim_161 aggressor_7 1.14998e-15
C551 victim_160 aggressor_8 1.14998e-15
C552 victim_159 aggressor_9 1.14998e-15
C553 victim_158 aggressor_10 1.14998e-15
C554 victim_157 aggressor_11 1.14998e-15
C555 victim_156 aggressor_12 1.14998e-15
C556 victim_155 aggressor_13 1.14998e-15
C557 victim_154 aggressor_14 1.14998e-15
C558 victim_153 aggressor_15 1.14998e-15
C559 victim_152 aggressor_16 1.14998e-15
C560 victim_151 aggressor_17 1.14998e-15
C561 victim_150 aggressor_18 1.14998e-15
C562 victim_149 aggressor_19 1.14998e-15
C563 victim_148 aggressor_20 1.14998e-15
C564 victim_147 aggressor_21 1.14998e-15
C565 victim_146 aggressor_22 1.14998e-15
C566 victim_145 aggressor_23 1.14998e-15
C567 victim_144 aggressor_24 1.14998e-15
C568 victim_143 aggressor_25 1.14998e-15
C569 victim_142 aggressor_26 1.14998e-15
C570 victim_141 aggressor_27 1.14998e-15
C571 victim_140 aggressor_28 1.14998e-15
C572 victim_139 aggressor_29 1.14998e-15
C573 victim_138 aggressor_30 1.14998e-15
C574 victim_137 aggressor_31 1.14998e-15
C575 victim_136 aggressor_32 1.14998e-15
C576 victim_135 aggressor_33 1.14998e-15
C577 victim_134 aggressor_34 1.14998e-15
C578 victim_133 aggressor_35 1.14998e-15
C579 victim_132 aggressor_36 1.14998e-15
C580 victim_131 aggressor_37 1.14998e-15
C581 victim_130 aggressor_38 1.14998e-15
C582 victim_129 aggressor_39 1.14998e-15
C583 victim_128 aggressor_40 1.14998e-15
C584 victim_127 aggressor_41 1.14998e-15
C585 victim_126 aggressor_42 1.14998e-15
C586 victim_125 aggressor_43 1.14998e-15
C587 victim_124 aggressor_44 1.14998e-15
C588 victim_123 aggressor_45 1.14998e-15
C589 victim_122 aggressor_46 1.14998e-15
C590 victim_121 aggressor_47 1.14998e-15
C591 victim_120 aggressor_48 1.14998e-15
C592 victim_119 aggressor_49 1.14998e-15
C593 victim_118 aggressor_50 1.14998e-15
C594 victim_117 aggressor_51 1.14998e-15
C595 victim_116 aggressor_52 1.14998e-15
C596 victim_115 aggressor_53 1.14998e-15
C597 victim_114 aggressor_54 1.14998e-15
C598 victim_113 aggressor_55 1.14998e-15
C599 victim_112 aggressor_56 1.14998e-15
C600 victim_111 aggressor_57 1.14998e-15
C601 victim_110 aggressor_58 1.14998e-15
C602 victim_109 aggressor_59 1.14998e-15
C603 victim_108 aggressor_60 1.14998e-15
C604 victim_107 aggressor_61 1.14998e-15
C605 victim_106 aggressor_62 1.14998e-15
C606 victim_105 aggressor_63 1.14998e-15
C607 victim_104 aggressor_64 1.14998e-15
C608 victim_103 aggressor_65 1.14998e-15
C609 victim_102 aggressor_66 1.14998e-15
C610 victim_101 aggressor_67 1.14998e-15
C611 victim_100 aggressor_68 1.14998e-15
C612 victim_99 aggressor_69 1.14998e-15
C613 victim_98 aggressor_70 1.14998e-15
C614 victim_97 aggressor_71 1.14998e-15
C615 victim_96 aggressor_72 1.14998e-15
C616 victim_95 aggressor_73 1.14998e-15
C617 victim_94 aggressor_74 1.14998e-15
C618 victim_93 aggressor_75 1.14998e-15
C619 victim_92 aggressor_76 1.14998e-15
C620 victim_91 aggressor_77 1.14998e-15
C621 victim_90 aggressor_78 1.14998e-15
C622 victim_89 aggressor_79 1.14998e-15
C623 victim_88 aggressor_80 1.14998e-15
C624 victim_87 aggressor_81 1.14998e-15
C625 victim_86 aggressor_82 1.14998e-15
C626 victim_85 aggressor_83 1.14998e-15
C627 victim_84 aggressor_receiver_D 5.74989e-16
.ends coupled_net
