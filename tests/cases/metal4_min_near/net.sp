* metal4_min_near: victim and aggressor lines. Written by `wisket nets` from case.toml; do not edit.
.subckt coupled_net victim_driver_Q victim_receiver_1_GATE victim_receiver_2_GATE victim_receiver_3_GATE aggressor_driver_Q aggressor_receiver_D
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
R94 victim_93 victim_receiver_3_GATE 2.2
R95 victim_47 victim_95 2.2
R96 victim_95 victim_96 2.2
R97 victim_96 victim_97 2.2
R98 victim_97 victim_98 2.2
R99 victim_98 victim_99 2.2
R100 victim_99 victim_receiver_1_GATE 2.2
R101 victim_61 victim_100 2.2
R102 victim_100 victim_101 2.2
R103 victim_101 victim_102 2.2
R104 victim_102 victim_103 2.2
R105 victim_103 victim_104 2.2
R106 victim_104 victim_105 2.2
R107 victim_105 victim_receiver_2_GATE 2.2
C108 victim_driver_Q 0 7.89202e-17
C109 victim_1 0 1.5784e-16
C110 victim_2 0 1.5784e-16
C111 victim_3 0 1.5784e-16
C112 victim_4 0 1.5784e-16
C113 victim_5 0 1.5784e-16
C114 victim_6 0 1.5784e-16
C115 victim_7 0 1.5784e-16
C116 victim_8 0 1.5784e-16
C117 victim_9 0 1.5784e-16
C118 victim_10 0 1.5784e-16
C119 victim_11 0 1.5784e-16
C120 victim_12 0 1.5784e-16
C121 victim_13 0 1.5784e-16
C122 victim_14 0 1.5784e-16
C123 victim_15 0 1.5784e-16
C124 victim_16 0 1.5784e-16
C125 victim_17 0 1.5784e-16
C126 victim_18 0 1.5784e-16
C127 victim_19 0 1.5784e-16
C128 victim_20 0 1.5784e-16
C129 victim_21 0 1.5784e-16
C130 victim_22 0 1.5784e-16
C131 victim_23 0 1.5784e-16
C132 victim_24 0 1.5784e-16
C133 victim_25 0 1.5784e-16
C134 victim_26 0 1.5784e-16
C135 victim_27 0 1.5784e-16
C136 victim_28 0 1.5784e-16
C137 victim_29 0 1.5784e-16
C138 victim_30 0 1.5784e-16
C139 victim_31 0 1.5784e-16
C140 victim_32 0 1.5784e-16
C141 victim_33 0 1.5784e-16
C142 victim_34 0 1.5784e-16
C143 victim_35 0 1.5784e-16
C144 victim_36 0 1.5784e-16
C145 victim_37 0 1.5784e-16
C146 victim_38 0 1.5784e-16
C147 victim_39 0 1.5784e-16
C148 victim_40 0 1.5784e-16
C149 victim_41 0 1.5784e-16
C150 victim_42 0 1.5784e-16
C151 victim_43 0 1.5784e-16
C152 victim_44 0 1.5784e-16
C153 victim_45 0 1.5784e-16
C154 victim_46 0 1.5784e-16
C155 victim_47 0 3.78698e-16
C156 victim_48 0 2.99778e-16
C157 victim_49 0 2.99778e-16
C158 victim_50 0 2.99778e-16
C159 victim_51 0 2.99778e-16
C160 victim_52 0 2.99778e-16
C161 victim_53 0 2.99778e-16
C162 victim_54 0 2.99778e-16
C163 victim_55 0 2.99778e-16
C164 victim_56 0 2.99778e-16
C165 victim_57 0 2.99778e-16
C166 victim_58 0 2.99778e-16
C167 victim_59 0 2.99778e-16
C168 victim_60 0 2.99778e-16
C169 victim_61 0 4.49667e-16
C170 victim_62 0 2.99778e-16
C171 victim_63 0 2.99778e-16
C172 victim_64 0 2.99778e-16
C173 victim_65 0 2.99778e-16
C174 victim_66 0 2.99778e-16
C175 victim_67 0 2.99778e-16
C176 victim_68 0 2.99778e-16
C177 victim_69 0 2.99778e-16
C178 victim_70 0 2.99778e-16
C179 victim_71 0 2.99778e-16
C180 victim_72 0 2.99778e-16
C181 victim_73 0 2.99778e-16
C182 victim_74 0 2.99778e-16
C183 victim_75 0 2.99778e-16
C184 victim_76 0 2.99778e-16
C185 victim_77 0 2.99778e-16
C186 victim_78 0 2.99778e-16
C187 victim_79 0 2.99778e-16
C188 victim_80 0 2.99778e-16
C189 victim_81 0 2.99778e-16
C190 victim_82 0 2.99778e-16
C191 victim_83 0 2.99778e-16
C192 victim_84 0 2.99778e-16
C193 victim_85 0 2.99778e-16
C194 victim_86 0 2.99778e-16
C195 victim_87 0 2.99778e-16
C196 victim_88 0 2.99778e-16
C197 victim_89 0 2.99778e-16
C198 victim_90 0 2.99778e-16
C199 victim_91 0 2.99778e-16
C200 victim_92 0 2.99778e-16
C201 victim_93 0 2.99778e-16
C202 victim_receiver_3_GATE 0 1.49889e-16
C203 victim_95 0 2.99778e-16
C204 victim_96 0 2.99778e-16
C205 victim_97 0 2.99778e-16
C206 victim_98 0 2.99778e-16
C207 victim_99 0 2.99778e-16
C208 victim_receiver_1_GATE 0 1.49889e-16
C209 victim_100 0 2.99778e-16
C210 victim_101 0 2.99778e-16
C211 victim_102 0 2.99778e-16
C212 victim_103 0 2.99778e-16
C213 victim_104 0 2.99778e-16
C214 victim_105 0 2.99778e-16
C215 victim_receiver_2_GATE 0 1.49889e-16
* aggressor
R216 aggressor_driver_Q aggressor_1 2.2
R217 aggressor_1 aggressor_2 2.2
R218 aggressor_2 aggressor_3 2.2
R219 aggressor_3 aggressor_4 2.2
R220 aggressor_4 aggressor_5 2.2
R221 aggressor_5 aggressor_6 2.2
R222 aggressor_6 aggressor_7 2.2
R223 aggressor_7 aggressor_8 2.2
R224 aggressor_8 aggressor_9 2.2
R225 aggressor_9 aggressor_10 2.2
R226 aggressor_10 aggressor_11 2.2
R227 aggressor_11 aggressor_12 2.2
R228 aggressor_12 aggressor_13 2.2
R229 aggressor_13 aggressor_14 2.2
R230 aggressor_14 aggressor_15 2.2
R231 aggressor_15 aggressor_16 2.2
R232 aggressor_16 aggressor_17 2.2
R233 aggressor_17 aggressor_18 2.2
R234 aggressor_18 aggressor_19 2.2
R235 aggressor_19 aggressor_20 2.2
R236 aggressor_20 aggressor_21 2.2
R237 aggressor_21 aggressor_22 2.2
R238 aggressor_22 aggressor_23 2.2
R239 aggressor_23 aggressor_24 2.2
R240 aggressor_24 aggressor_25 2.2
R241 aggressor_25 aggressor_26 2.2
R242 aggressor_26 aggressor_27 2.2
R243 aggressor_27 aggressor_28 2.2
R244 aggressor_28 aggressor_29 2.2
R245 aggressor_29 aggressor_30 2.2
R246 aggressor_30 aggressor_31 2.2
R247 aggressor_31 aggressor_32 2.2
R248 aggressor_32 aggressor_33 2.2
R249 aggressor_33 aggressor_34 2.2
R250 aggressor_34 aggressor_35 2.2
R251 aggressor_35 aggressor_36 2.2
R252 aggressor_36 aggressor_37 2.2
R253 aggressor_37 aggressor_38 2.2
R254 aggressor_38 aggressor_39 2.2
R255 aggressor_39 aggressor_40 2.2
R256 aggressor_40 aggressor_41 2.2
R257 aggressor_41 aggressor_42 2.2
R258 aggressor_42 aggressor_43 2.2
R259 aggressor_43 aggressor_44 2.2
R260 aggressor_44 aggressor_45 2.2
R261 aggressor_45 aggressor_46 2.2
R262 aggressor_46 aggressor_receiver_D 2.2
C263 aggressor_driver_Q 0 7.89202e-17
C264 aggressor_1 0 1.5784e-16
C265 aggressor_2 0 1.5784e-16
C266 aggressor_3 0 1.5784e-16
C267 aggressor_4 0 1.5784e-16
C268 aggressor_5 0 1.5784e-16
C269 aggressor_6 0 1.5784e-16
C270 aggressor_7 0 1.5784e-16
C271 aggressor_8 0 1.5784e-16
C272 aggressor_9 0 1.5784e-16
C273 aggressor_10 0 1.5784e-16
C274 aggressor_11 0 1.5784e-16
C275 aggressor_12 0 1.5784e-16
C276 aggressor_13 0 1.5784e-16
C277 aggressor_14 0 1.5784e-16
C278 aggressor_15 0 1.5784e-16
C279 aggressor_16 0 1.5784e-16
C280 aggressor_17 0 1.5784e-16
C281 aggressor_18 0 1.5784e-16
C282 aggressor_19 0 1.5784e-16
C283 aggressor_20 0 1.5784e-16
C284 aggressor_21 0 1.5784e-16
C285 aggressor_22 0 1.5784e-16
C286 aggressor_23 0 1.5784e-16
C287 aggressor_24 0 1.5784e-16
C288 aggressor_25 0 1.5784e-16
C289 aggressor_26 0 1.5784e-16
C290 aggressor_27 0 1.5784e-16
C291 aggressor_28 0 1.5784e-16
C292 aggressor_29 0 1.5784e-16
C293 aggressor_30 0 1.5784e-16
C294 aggressor_31 0 1.5784e-16
C295 aggressor_32 0 1.5784e-16
C296 aggressor_33 0 1.5784e-16
C297 aggressor_34 0 1.5784e-16
C298 aggressor_35 0 1.5784e-16
C299 aggressor_36 0 1.5784e-16
C300 aggressor_37 0 1.5784e-16
C301 aggressor_38 0 1.5784e-16
C302 aggressor_39 0 1.5784e-16
C303 aggressor_40 0 1.5784e-16
C304 aggressor_41 0 1.5784e-16
C305 aggressor_42 0 1.5784e-16
C306 aggressor_43 0 1.5784e-16
C307 aggressor_44 0 1.5784e-16
C308 aggressor_45 0 1.5784e-16
C309 aggressor_46 0 1.5784e-16
C310 aggressor_receiver_D 0 7.89202e-17
* coupling
C311 victim_47 aggressor_driver_Q 5.78575e-16
C312 victim_46 aggressor_1 1.15715e-15
C313 victim_45 aggressor_2 1.15715e-15
C314 victim_44 aggressor_3 1.15715e-15
C315 victim_43 aggressor_4 1.15715e-15
C316 victim_42 aggressor_5 1.15715e-15
C317 victim_41 aggressor_6 1.15715e-15
C318 victim_40 aggressor_7 1.15715e-15
C319 victim_39 aggressor_8 1.15715e-15
C320 victim_38 aggressor_9 1.15715e-15
C321 victim_37 aggressor_10 1.15715e-15
C322 victim_36 aggressor_11 1.15715e-15
C323 victim_35 aggressor_12 1.15715e-15
C324 victim_34 aggressor_13 1.15715e-15
C325 victim_33 aggressor_14 1.15715e-15
C326 victim_32 aggressor_15 1.15715e-15
C327 victim_31 aggressor_16 1.15715e-15
C328 victim_30 aggressor_17 1.15715e-15
C329 victim_29 aggressor_18 1.15715e-15
C330 victim_28 aggressor_19 1.15715e-15
C331 victim_27 aggressor_20 1.15715e-15
C332 victim_26 aggressor_21 1.15715e-15
C333 victim_25 aggressor_22 1.15715e-15
C334 victim_24 aggressor_23 1.15715e-15
C335 victim_23 aggressor_24 1.15715e-15
C336 victim_22 aggressor_25 1.15715e-15
C337 victim_21 aggressor_26 1.15715e-15
C338 victim_20 aggressor_27 1.15715e-15
C339 victim_19 aggressor_28 1.15715e-15
C340 victim_18 aggressor_29 1.15715e-15
C341 victim_17 aggressor_30 1.15715e-15
C342 victim_16 aggressor_31 1.15715e-15
C343 victim_15 aggressor_32 1.15715e-15
C344 victim_14 aggressor_33 1.15715e-15
C345 victim_13 aggressor_34 1.15715e-15
C346 victim_12 aggressor_35 1.15715e-15
C347 victim_11 aggressor_36 1.15715e-15
C348 victim_10 aggressor_37 1.15715e-15
C349 victim_9 aggressor_38 1.15715e-15
C350 victim_8 aggressor_39 1.15715e-15
C351 victim_7 aggressor_40 1.15715e-15
C352 victim_6 aggressor_41 1.15715e-15
C353 victim_5 aggressor_42 1.15715e-15
C354 victim_4 aggressor_43 1.15715e-15
C355 victim_3 aggressor_44 1.15715e-15
C356 victim_2 aggressor_45 1.15715e-15
C357 victim_1 aggressor_46 1.15715e-15
C358 victim_driver_Q aggressor_receiver_D 5.78575e-16
.ends coupled_net
