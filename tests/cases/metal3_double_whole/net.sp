* metal3_double_whole: victim and aggressor lines. Written by `wisket nets` from case.toml; do not edit.
.subckt coupled_net victim_driver_Q victim_receiver_1_GATE aggressor_driver_Q aggressor_receiver_D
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
R92 victim_91 victim_receiver_1_GATE 2.2
C93 victim_driver_Q 0 8.93873e-17
C94 victim_1 0 1.78775e-16
C95 victim_2 0 1.78775e-16
C96 victim_3 0 1.78775e-16
C97 victim_4 0 1.78775e-16
C98 victim_5 0 1.78775e-16
C99 victim_6 0 1.78775e-16
C100 victim_7 0 1.78775e-16
C101 victim_8 0 1.78775e-16
C102 victim_9 0 1.78775e-16
C103 victim_10 0 1.78775e-16
C104 victim_11 0 1.78775e-16
C105 victim_12 0 1.78775e-16
C106 victim_13 0 1.78775e-16
C107 victim_14 0 1.78775e-16
C108 victim_15 0 1.78775e-16
C109 victim_16 0 1.78775e-16
C110 victim_17 0 1.78775e-16
C111 victim_18 0 1.78775e-16
C112 victim_19 0 1.78775e-16
C113 victim_20 0 1.78775e-16
C114 victim_21 0 1.78775e-16
C115 victim_22 0 1.78775e-16
C116 victim_23 0 1.78775e-16
C117 victim_24 0 1.78775e-16
C118 victim_25 0 1.78775e-16
C119 victim_26 0 1.78775e-16
C120 victim_27 0 1.78775e-16
C121 victim_28 0 1.78775e-16
C122 victim_29 0 1.78775e-16
C123 victim_30 0 1.78775e-16
C124 victim_31 0 1.78775e-16
C125 victim_32 0 1.78775e-16
C126 victim_33 0 1.78775e-16
C127 victim_34 0 1.78775e-16
C128 victim_35 0 1.78775e-16
C129 victim_36 0 1.78775e-16
C130 victim_37 0 1.78775e-16
C131 victim_38 0 1.78775e-16
C132 victim_39 0 1.78775e-16
C133 victim_40 0 1.78775e-16
C134 victim_41 0 1.78775e-16
C135 victim_42 0 1.78775e-16
C136 victim_43 0 1.78775e-16
C137 victim_44 0 1.78775e-16
C138 victim_45 0 1.78775e-16
C139 victim_46 0 1.78775e-16
C140 victim_47 0 1.78775e-16
C141 victim_48 0 1.78775e-16
C142 victim_49 0 1.78775e-16
C143 victim_50 0 1.78775e-16
C144 victim_51 0 1.78775e-16
C145 victim_52 0 1.78775e-16
C146 victim_53 0 1.78775e-16
C147 victim_54 0 1.78775e-16
C148 victim_55 0 1.78775e-16
C149 victim_56 0 1.78775e-16
C150 victim_57 0 1.78775e-16
C151 victim_58 0 1.78775e-16
C152 victim_59 0 1.78775e-16
C153 victim_60 0 1.78775e-16
C154 victim_61 0 1.78775e-16
C155 victim_62 0 1.78775e-16
C156 victim_63 0 1.78775e-16
C157 victim_64 0 1.78775e-16
C158 victim_65 0 1.78775e-16
C159 victim_66 0 1.78775e-16
C160 victim_67 0 1.78775e-16
C161 victim_68 0 1.78775e-16
C162 victim_69 0 1.78775e-16
C163 victim_70 0 1.78775e-16
C164 victim_71 0 1.78775e-16
C165 victim_72 0 1.78775e-16
C166 victim_73 0 1.78775e-16
C167 victim_74 0 1.78775e-16
C168 victim_75 0 1.78775e-16
C169 victim_76 0 1.78775e-16
C170 victim_77 0 1.78775e-16
C171 victim_78 0 1.78775e-16
C172 victim_79 0 1.78775e-16
C173 victim_80 0 1.78775e-16
C174 victim_81 0 1.78775e-16
C175 victim_82 0 1.78775e-16
C176 victim_83 0 1.78775e-16
C177 victim_84 0 1.78775e-16
C178 victim_85 0 1.78775e-16
C179 victim_86 0 1.78775e-16
C180 victim_87 0 1.78775e-16
C181 victim_88 0 1.78775e-16
C182 victim_89 0 1.78775e-16
C183 victim_90 0 1.78775e-16
C184 victim_91 0 1.78775e-16
C185 victim_receiver_1_GATE 0 8.93873e-17
* aggressor
R186 aggressor_driver_Q aggressor_1 2.2
R187 aggressor_1 aggressor_2 2.2
R188 aggressor_2 aggressor_3 2.2
R189 aggressor_3 aggressor_4 2.2
R190 aggressor_4 aggressor_5 2.2
R191 aggressor_5 aggressor_6 2.2
R192 aggressor_6 aggressor_7 2.2
R193 aggressor_7 aggressor_8 2.2
R194 aggressor_8 aggressor_9 2.2
R195 aggressor_9 aggressor_10 2.2
R196 aggressor_10 aggressor_11 2.2
R197 aggressor_11 aggressor_12 2.2
R198 aggressor_12 aggressor_13 2.2
R199 aggressor_13 aggressor_14 2.2
R200 aggressor_14 aggressor_15 2.2
R201 aggressor_15 aggressor_16 2.2
R202 aggressor_16 aggressor_17 2.2
R203 aggressor_17 aggressor_18 2.2
R204 aggressor_18 aggressor_19 2.2
R205 aggressor_19 aggressor_20 2.2
R206 aggressor_20 aggressor_21 2.2
R207 aggressor_21 aggressor_22 2.2
R208 aggressor_22 aggressor_23 2.2
R209 aggressor_23 aggressor_24 2.2
R210 aggressor_24 aggressor_25 2.2
R211 aggressor_25 aggressor_26 2.2
R212 aggressor_26 aggressor_27 2.2
R213 aggressor_27 aggressor_28 2.2
R214 aggressor_28 aggressor_29 2.2
R215 aggressor_29 aggressor_30 2.2
R216 aggressor_30 aggressor_31 2.2
R217 aggressor_31 aggressor_32 2.2
R218 aggressor_32 aggressor_33 2.2
R219 aggressor_33 aggressor_34 2.2
R220 aggressor_34 aggressor_35 2.2
R221 aggressor_35 aggressor_36 2.2
R222 aggressor_36 aggressor_37 2.2
R223 aggressor_37 aggressor_38 2.2
R224 aggressor_38 aggressor_39 2.2
R225 aggressor_39 aggressor_40 2.2
R226 aggressor_40 aggressor_41 2.2
R227 aggressor_41 aggressor_42 2.2
R228 aggressor_42 aggressor_43 2.2
R229 aggressor_43 aggressor_44 2.2
R230 aggressor_44 aggressor_45 2.2
R231 aggressor_45 aggressor_46 2.2
R232 aggressor_46 aggressor_47 2.2
R233 aggressor_47 aggressor_48 2.2
R234 aggressor_48 aggressor_49 2.2
R235 aggressor_49 aggressor_50 2.2
R236 aggressor_50 aggressor_51 2.2
R237 aggressor_51 aggressor_52 2.2
R238 aggressor_52 aggressor_53 2.2
R239 aggressor_53 aggressor_54 2.2
R240 aggressor_54 aggressor_55 2.2
R241 aggressor_55 aggressor_56 2.2
R242 aggressor_56 aggressor_57 2.2
R243 aggressor_57 aggressor_58 2.2
R244 aggressor_58 aggressor_59 2.2
R245 aggressor_59 aggressor_60 2.2
R246 aggressor_60 aggressor_61 2.2
R247 aggressor_61 aggressor_62 2.2
R248 aggressor_62 aggressor_63 2.2
R249 aggressor_63 aggressor_64 2.2
R250 aggressor_64 aggressor_65 2.2
R251 aggressor_65 aggressor_66 2.2
R252 aggressor_66 aggressor_67 2.2
R253 aggressor_67 aggressor_68 2.2
R254 aggressor_68 aggressor_69 2.2
R255 aggressor_69 aggressor_70 2.2
R256 aggressor_70 aggressor_71 2.2
R257 aggressor_71 aggressor_72 2.2
R258 aggressor_72 aggressor_73 2.2
R259 aggressor_73 aggressor_74 2.2
R260 aggressor_74 aggressor_75 2.2
R261 aggressor_75 aggressor_76 2.2
R262 aggressor_76 aggressor_77 2.2
R263 aggressor_77 aggressor_78 2.2
R264 aggressor_78 aggressor_79 2.2
R265 aggressor_79 aggressor_80 2.2
R266 aggressor_80 aggressor_81 2.2
R267 aggressor_81 aggressor_82 2.2
R268 aggressor_82 aggressor_83 2.2
R269 aggressor_83 aggressor_84 2.2
R270 aggressor_84 aggressor_85 2.2
R271 aggressor_85 aggressor_86 2.2
R272 aggressor_86 aggressor_87 2.2
R273 aggressor_87 aggressor_88 2.2
R274 aggressor_88 aggressor_89 2.2
R275 aggressor_89 aggressor_90 2.2
R276 aggressor_90 aggressor_91 2.2
R277 aggressor_91 aggressor_receiver_D 2.2
C278 aggressor_driver_Q 0 8.93873e-17
C279 aggressor_1 0 1.78775e-16
C280 aggressor_2 0 1.78775e-16
C281 aggressor_3 0 1.78775e-16
C282 aggressor_4 0 1.78775e-16
C283 aggressor_5 0 1.78775e-16
C284 aggressor_6 0 1.78775e-16
C285 aggressor_7 0 1.78775e-16
C286 aggressor_8 0 1.78775e-16
C287 aggressor_9 0 1.78775e-16
C288 aggressor_10 0 1.78775e-16
C289 aggressor_11 0 1.78775e-16
C290 aggressor_12 0 1.78775e-16
C291 aggressor_13 0 1.78775e-16
C292 aggressor_14 0 1.78775e-16
C293 aggressor_15 0 1.78775e-16
C294 aggressor_16 0 1.78775e-16
C295 aggressor_17 0 1.78775e-16
C296 aggressor_18 0 1.78775e-16
C297 aggressor_19 0 1.78775e-16
C298 aggressor_20 0 1.78775e-16
C299 aggressor_21 0 1.78775e-16
C300 aggressor_22 0 1.78775e-16
C301 aggressor_23 0 1.78775e-16
C302 aggressor_24 0 1.78775e-16
C303 aggressor_25 0 1.78775e-16
C304 aggressor_26 0 1.78775e-16
C305 aggressor_27 0 1.78775e-16
C306 aggressor_28 0 1.78775e-16
C307 aggressor_29 0 1.78775e-16
C308 aggressor_30 0 1.78775e-16
C309 aggressor_31 0 1.78775e-16
C310 aggressor_32 0 1.78775e-16
C311 aggressor_33 0 1.78775e-16
C312 aggressor_34 0 1.78775e-16
C313 aggressor_35 0 1.78775e-16
C314 aggressor_36 0 1.78775e-16
C315 aggressor_37 0 1.78775e-16
C316 aggressor_38 0 1.78775e-16
C317 aggressor_39 0 1.78775e-16
C318 aggressor_40 0 1.78775e-16
C319 aggressor_41 0 1.78775e-16
C320 aggressor_42 0 1.78775e-16
C321 aggressor_43 0 1.78775e-16
C322 aggressor_44 0 1.78775e-16
C323 aggressor_45 0 1.78775e-16
C324 aggressor_46 0 1.78775e-16
C325 aggressor_47 0 1.78775e-16
C326 aggressor_48 0 1.78775e-16
C327 aggressor_49 0 1.78775e-16
C328 aggressor_50 0 1.78775e-16
C329 aggressor_51 0 1.78775e-16
C330 aggressor_52 0 1.78775e-16
C331 aggressor_53 0 1.78775e-16
C332 aggressor_54 0 1.78775e-16
C333 aggressor_55 0 1.78775e-16
C334 aggressor_56 0 1.78775e-16
C335 aggressor_57 0 1.78775e-16
C336 aggressor_58 0 1.78775e-16
C337 aggressor_59 0 1.78775e-16
C338 aggressor_60 0 1.78775e-16
C339 aggressor_61 0 1.78775e-16
C340 aggressor_62 0 1.78775e-16
C341 aggressor_63 0 1.78775e-16
C342 aggressor_64 0 1.78775e-16
C343 aggressor_65 0 1.78775e-16
C344 aggressor_66 0 1.78775e-16
C345 aggressor_67 0 1.78775e-16
C346 aggressor_68 0 1.78775e-16
C347 aggressor_69 0 1.78775e-16
C348 aggressor_70 0 1.78775e-16
C349 aggressor_71 0 1.78775e-16
C350 aggressor_72 0 1.78775e-16
C351 aggressor_73 0 1.78775e-16
C352 aggressor_74 0 1.78775e-16
C353 aggressor_75 0 1.78775e-16
C354 aggressor_76 0 1.78775e-16
C355 aggressor_77 0 1.78775e-16
C356 aggressor_78 0 1.78775e-16
C357 aggressor_79 0 1.78775e-16
C358 aggressor_80 0 1.78775e-16
C359 aggressor_81 0 1.78775e-16
C360 aggressor_82 0 1.78775e-16
C361 aggressor_83 0 1.78775e-16
C362 aggressor_84 0 1.78775e-16
C363 aggressor_85 0 1.78775e-16
C364 aggressor_86 0 1.78775e-16
C365 aggressor_87 0 1.78775e-16
C366 aggressor_88 0 1.78775e-16
C367 aggressor_89 0 1.78775e-16
C368 aggressor_90 0 1.78775e-16
C369 aggressor_91 0 1.78775e-16
C370 aggressor_receiver_D 0 8.93873e-17
* coupling
C371 victim_driver_Q aggressor_driver_Q 2.51193e-16
C372 victim_1 aggressor_1 5.02387e-16
C373 victim_2 aggressor_2 5.02387e-16
C374 victim_3 aggressor_3 5.02387e-16
C375 victim_4 aggressor_4 5.02387e-16
C376 victim_5 aggressor_5 5.02387e-16
C377 victim_6 aggressor_6 5.02387e-16
C378 victim_7 aggressor_7 5.02387e-16
C379 victim_8 aggressor_8 5.02387e-16
C380 victim_9 aggressor_9 5.02387e-16
C381 victim_10 aggressor_10 5.02387e-16
C382 victim_11 aggressor_11 5.02387e-16
C383 victim_12 aggressor_12 5.02387e-16
C384 victim_13 aggressor_13 5.02387e-16
C385 victim_14 aggressor_14 5.02387e-16
C386 victim_15 aggressor_15 5.02387e-16
C387 victim_16 aggressor_16 5.02387e-16
C388 victim_17 aggressor_17 5.02387e-16
C389 victim_18 aggressor_18 5.02387e-16
C390 victim_19 aggressor_19 5.02387e-16
C391 victim_20 aggressor_20 5.02387e-16
C392 victim_21 aggressor_21 5.02387e-16
C393 victim_22 aggressor_22 5.02387e-16
C394 victim_23 aggressor_23 5.02387e-16
C395 victim_24 aggressor_24 5.02387e-16
C396 victim_25 aggressor_25 5.02387e-16
C397 victim_26 aggressor_26 5.02387e-16
C398 victim_27 aggressor_27 5.02387e-16
C399 victim_28 aggressor_28 5.02387e-16
C400 victim_29 aggressor_29 5.02387e-16
C401 victim_30 aggressor_30 5.02387e-16
C402 victim_31 aggressor_31 5.02387e-16
C403 victim_32 aggressor_32 5.02387e-16
C404 victim_33 aggressor_33 5.02387e-16
C405 victim_34 aggressor_34 5.02387e-16
C406 victim_35 aggressor_35 5.02387e-16
C407 victim_36 aggressor_36 5.02387e-16
C408 victim_37 aggressor_37 5.02387e-16
C409 victim_38 aggressor_38 5.02387e-16
C410 victim_39 aggressor_39 5.02387e-16
C411 victim_40 aggressor_40 5.02387e-16
C412 victim_41 aggressor_41 5.02387e-16
C413 victim_42 aggressor_42 5.02387e-16
C414 victim_43 aggressor_43 5.02387e-16
C415 victim_44 aggressor_44 5.02387e-16
C416 victim_45 aggressor_45 5.02387e-16
C417 victim_46 aggressor_46 5.02387e-16
C418 victim_47 aggressor_47 5.02387e-16
C419 victim_48 aggressor_48 5.02387e-16
C420 victim_49 aggressor_49 5.02387e-16
C421 victim_50 aggressor_50 5.02387e-16
C422 victim_51 aggressor_51 5.02387e-16
C423 victim_52 aggressor_52 5.02387e-16
C424 victim_53 aggressor_53 5.02387e-16
C425 victim_54 aggressor_54 5.02387e-16
C426 victim_55 aggressor_55 5.02387e-16
C427 victim_56 aggressor_56 5.02387e-16
C428 victim_57 aggressor_57 5.02387e-16
C429 victim_58 aggressor_58 5.02387e-16
C430 victim_59 aggressor_59 5.02387e-16
C431 victim_60 aggressor_60 5.02387e-16
C432 victim_61 aggressor_61 5.02387e-16
C433 victim_62 aggressor_62 5.02387e-16
C434 victim_63 aggressor_63 5.02387e-16
C435 victim_64 aggressor_64 5.02387e-16
C436 victim_65 aggressor_65 5.02387e-16
C437 victim_66 aggressor_66 5.02387e-16
C438 victim_67 aggressor_67 5.02387e-16
C439 victim_68 aggressor_68 5.02387e-16
C440 victim_69 aggressor_69 5.02387e-16
C441 victim_70 aggressor_70 5.02387e-16
C442 victim_71 aggressor_71 5.02387e-16
C443 victim_72 aggressor_72 5.02387e-16
C444 victim_73 aggressor_73 5.02387e-16
C445 victim_74 aggressor_74 5.02387e-16
C446 victim_75 aggressor_75 5.02387e-16
C447 victim_76 aggressor_76 5.02387e-16
C448 victim_77 aggressor_77 5.02387e-16
C449 victim_78 aggressor_78 5.02387e-16
C450 victim_79 aggressor_79 5.02387e-16
C451 victim_80 aggressor_80 5.02387e-16
C452 victim_81 aggressor_81 5.02387e-16
C453 victim_82 aggressor_82 5.02387e-16
C454 victim_83 aggressor_83 5.02387e-16
C455 victim_84 aggressor_84 5.02387e-16
C456 victim_85 aggressor_85 5.02387e-16
C457 victim_86 aggressor_86 5.02387e-16
C458 victim_87 aggressor_87 5.02387e-16
C459 victim_88 aggressor_88 5.02387e-16
C460 victim_89 aggressor_89 5.02387e-16
C461 victim_90 aggressor_90 5.02387e-16
C462 victim_91 aggressor_91 5.02387e-16
C463 victim_receiver_1_GATE aggressor_receiver_D 2.51193e-16
.ends coupled_net
