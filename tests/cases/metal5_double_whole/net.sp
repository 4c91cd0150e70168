* metal5_double_whole: victim and aggressor lines. Written by `wisket nets` from case.toml; do not edit.
.subckt coupled_net victim_driver_Q victim_receiver_1_CLK victim_receiver_2_CLK victim_receiver_3_GATE_N aggressor_driver_Q aggressor_receiver_D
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
R52 victim_51 victim_receiver_3_GATE_N 2.2
R53 victim_11 victim_53 2.2
R54 victim_53 victim_54 2.2
R55 victim_54 victim_55 2.2
R56 victim_55 victim_56 2.2
R57 victim_56 victim_57 2.2
R58 victim_57 victim_58 2.2
R59 victim_58 victim_59 2.2
R60 victim_59 victim_receiver_1_CLK 2.2
R61 victim_16 victim_60 2.2
R62 victim_60 victim_61 2.2
R63 victim_61 victim_62 2.2
R64 victim_62 victim_63 2.2
R65 victim_63 victim_64 2.2
R66 victim_64 victim_65 2.2
R67 victim_65 victim_66 2.2
R68 victim_66 victim_67 2.2
R69 victim_67 victim_68 2.2
R70 victim_68 victim_receiver_2_CLK 2.2
C71 victim_driver_Q 0 7.50085e-17
C72 victim_1 0 1.50017e-16
C73 victim_2 0 1.50017e-16
C74 victim_3 0 1.50017e-16
C75 victim_4 0 1.50017e-16
C76 victim_5 0 1.50017e-16
C77 victim_6 0 1.50017e-16
C78 victim_7 0 1.50017e-16
C79 victim_8 0 1.50017e-16
C80 victim_9 0 1.50017e-16
C81 victim_10 0 1.50017e-16
C82 victim_11 0 2.9122e-16
C83 victim_12 0 1.50017e-16
C84 victim_13 0 1.50017e-16
C85 victim_14 0 1.50017e-16
C86 victim_15 0 1.50017e-16
C87 victim_16 0 2.9122e-16
C88 victim_17 0 1.50017e-16
C89 victim_18 0 1.50017e-16
C90 victim_19 0 1.50017e-16
C91 victim_20 0 1.50017e-16
C92 victim_21 0 1.50017e-16
C93 victim_22 0 1.50017e-16
C94 victim_23 0 1.50017e-16
C95 victim_24 0 1.50017e-16
C96 victim_25 0 1.50017e-16
C97 victim_26 0 1.50017e-16
C98 victim_27 0 1.50017e-16
C99 victim_28 0 1.50017e-16
C100 victim_29 0 1.50017e-16
C101 victim_30 0 1.50017e-16
C102 victim_31 0 1.50017e-16
C103 victim_32 0 1.50017e-16
C104 victim_33 0 1.50017e-16
C105 victim_34 0 1.50017e-16
C106 victim_35 0 1.50017e-16
C107 victim_36 0 1.50017e-16
C108 victim_37 0 1.50017e-16
C109 victim_38 0 1.50017e-16
C110 victim_39 0 1.50017e-16
C111 victim_40 0 1.50017e-16
C112 victim_41 0 1.50017e-16
C113 victim_42 0 1.50017e-16
C114 victim_43 0 1.50017e-16
C115 victim_44 0 1.50017e-16
C116 victim_45 0 1.50017e-16
C117 victim_46 0 1.50017e-16
C118 victim_47 0 1.50017e-16
C119 victim_48 0 1.50017e-16
C120 victim_49 0 1.50017e-16
C121 victim_50 0 1.50017e-16
C122 victim_51 0 1.50017e-16
C123 victim_receiver_3_GATE_N 0 7.50085e-17
C124 victim_53 0 2.82406e-16
C125 victim_54 0 2.82406e-16
C126 victim_55 0 2.82406e-16
C127 victim_56 0 2.82406e-16
C128 victim_57 0 2.82406e-16
C129 victim_58 0 2.82406e-16
C130 victim_59 0 2.82406e-16
C131 victim_receiver_1_CLK 0 1.41203e-16
C132 victim_60 0 2.82406e-16
C133 victim_61 0 2.82406e-16
C134 victim_62 0 2.82406e-16
C135 victim_63 0 2.82406e-16
C136 victim_64 0 2.82406e-16
C137 victim_65 0 2.82406e-16
C138 victim_66 0 2.82406e-16
C139 victim_67 0 2.82406e-16
C140 victim_68 0 2.82406e-16
C141 victim_receiver_2_CLK 0 1.41203e-16
* aggressor
R142 aggressor_driver_Q aggressor_1 2.2
R143 aggressor_1 aggressor_2 2.2
R144 aggressor_2 aggressor_3 2.2
R145 aggressor_3 aggressor_4 2.2
R146 aggressor_4 aggressor_5 2.2
R147 aggressor_5 aggressor_6 2.2
R148 aggressor_6 aggressor_7 2.2
R149 aggressor_7 aggressor_8 2.2
R150 aggressor_8 aggressor_9 2.2
R151 aggressor_9 aggressor_10 2.2
R152 aggressor_10 aggressor_11 2.2
R153 aggressor_11 aggressor_12 2.2
R154 aggressor_12 aggressor_13 2.2
R155 aggressor_13 aggressor_14 2.2
R156 aggressor_14 aggressor_15 2.2
R157 aggressor_15 aggressor_16 2.2
R158 aggressor_16 aggressor_17 2.2
R159 aggressor_17 aggressor_18 2.2
R160 aggressor_18 aggressor_19 2.2
R161 aggressor_19 aggressor_20 2.2
R162 aggressor_20 aggressor_21 2.2
R163 aggressor_21 aggressor_22 2.2
R164 aggressor_22 aggressor_23 2.2
R165 aggressor_23 aggressor_24 2.2
R166 aggressor_24 aggressor_25 2.2
R167 aggressor_25 aggressor_26 2.2
R168 aggressor_26 aggressor_27 2.2
R169 aggressor_27 aggressor_28 2.2
R170 aggressor_28 aggressor_29 2.2
R171 aggressor_29 aggressor_30 2.2
R172 aggressor_30 aggressor_31 2.2
R173 aggressor_31 aggressor_32 2.2
R174 aggressor_32 aggressor_33 2.2
R175 aggressor_33 aggressor_34 2.2
R176 aggressor_34 aggressor_35 2.2
R177 aggressor_35 aggressor_36 2.2
R178 aggressor_36 aggressor_37 2.2
R179 aggressor_37 aggressor_38 2.2
R180 aggressor_38 aggressor_39 2.2
R181 aggressor_39 aggressor_40 2.2
R182 aggressor_40 aggressor_41 2.2
R183 aggressor_41 aggressor_42 2.2
R184 aggressor_42 aggressor_43 2.2
R185 aggressor_43 aggressor_44 2.2
R186 aggressor_44 aggressor_45 2.2
R187 aggressor_45 aggressor_46 2.2
R188 aggressor_46 aggressor_47 2.2
R189 aggressor_47 aggressor_48 2.2
R190 aggressor_48 aggressor_49 2.2
R191 aggressor_49 aggressor_50 2.2
R192 aggressor_50 aggressor_51 2.2
R193 aggressor_51 aggressor_receiver_D 2.2
C194 aggressor_driver_Q 0 7.50085e-17
C195 aggressor_1 0 1.50017e-16
C196 aggressor_2 0 1.50017e-16
C197 aggressor_3 0 1.50017e-16
C198 aggressor_4 0 1.50017e-16
C199 aggressor_5 0 1.50017e-16
C200 aggressor_6 0 1.50017e-16
C201 aggressor_7 0 1.50017e-16
C202 aggressor_8 0 1.50017e-16
C203 aggressor_9 0 1.50017e-16
C204 aggressor_10 0 1.50017e-16
C205 aggressor_11 0 1.50017e-16
C206 aggressor_12 0 1.50017e-16
C207 aggressor_13 0 1.50017e-16
C208 aggressor_14 0 1.50017e-16
C209 aggressor_15 0 1.50017e-16
C210 aggressor_16 0 1.50017e-16
C211 aggressor_17 0 1.50017e-16
C212 aggressor_18 0 1.50017e-16
C213 aggressor_19 0 1.50017e-16
C214 aggressor_20 0 1.50017e-16
C215 aggressor_21 0 1.50017e-16
C216 aggressor_22 0 1.50017e-16
C217 aggressor_23 0 1.50017e-16
C218 aggressor_24 0 1.50017e-16
C219 aggressor_25 0 1.50017e-16
C220 aggressor_26 0 1.50017e-16
C221 aggressor_27 0 1.50017e-16
C222 aggressor_28 0 1.50017e-16
C223 aggressor_29 0 1.50017e-16
C224 aggressor_30 0 1.50017e-16
C225 aggressor_31 0 1.50017e-16
C226 aggressor_32 0 1.50017e-16
C227 aggressor_33 0 1.50017e-16
C228 aggressor_34 0 1.50017e-16
C229 aggressor_35 0 1.50017e-16
C230 aggressor_36 0 1.50017e-16
C231 aggressor_37 0 1.50017e-16
C232 aggressor_38 0 1.50017e-16
C233 aggressor_39 0 1.50017e-16
C234 aggressor_40 0 1.50017e-16
C235 aggressor_41 0 1.50017e-16
C236 aggressor_42 0 1.50017e-16
C237 aggressor_43 0 1.50017e-16
C238 aggressor_44 0 1.50017e-16
C239 aggressor_45 0 1.50017e-16
C240 aggressor_46 0 1.50017e-16
C241 aggressor_47 0 1.50017e-16
C242 aggressor_48 0 1.50017e-16
C243 aggressor_49 0 1.50017e-16
C244 aggressor_50 0 1.50017e-16
C245 aggressor_51 0 1.50017e-16
C246 aggressor_receiver_D 0 7.50085e-17
* coupling
C247 victim_driver_Q aggressor_driver_Q 3.01185e-16
C248 victim_1 aggressor_1 6.0237e-16
C249 victim_2 aggressor_2 6.0237e-16
C250 victim_3 aggressor_3 6.0237e-16
C251 victim_4 aggressor_4 6.0237e-16
C252 victim_5 aggressor_5 6.0237e-16
C253 victim_6 aggressor_6 6.0237e-16
C254 victim_7 aggressor_7 6.0237e-16
C255 victim_8 aggressor_8 6.0237e-16
C256 victim_9 aggressor_9 6.0237e-16
C257 victim_10 aggressor_10 6.0237e-16
C258 victim_11 aggressor_11 6.0237e-16
C259 victim_12 aggressor_12 6.0237e-16
C260 victim_13 aggressor_13 6.0237e-16
C261 victim_14 aggressor_14 6.0237e-16
C262 victim_15 aggressor_15 6.0237e-16
C263 victim_16 aggressor_16 6.0237e-16
C264 victim_17 aggressor_17 6.0237e-16
C265 victim_18 aggressor_18 6.0237e-16
C266 victim_19 aggressor_19 6.0237e-16
C267 victim_20 aggressor_20 6.0237e-16
C268 victim_21 aggressor_21 6.0237e-16
C269 victim_22 aggressor_22 6.0237e-16
C270 victim_23 aggressor_23 6.0237e-16
C271 victim_24 aggressor_24 6.0237e-16
C272 victim_25 aggressor_25 6.0237e-16
C273 victim_26 aggressor_26 6.0237e-16
C274 victim_27 aggressor_27 6.0237e-16
C275 victim_28 aggressor_28 6.0237e-16
C276 victim_29 aggressor_29 6.0237e-16
C277 victim_30 aggressor_30 6.0237e-16
C278 victim_31 aggressor_31 6.0237e-16
C279 victim_32 aggressor_32 6.0237e-16
C280 victim_33 aggressor_33 6.0237e-16
C281 victim_34 aggressor_34 6.0237e-16
C282 victim_35 aggressor_35 6.0237e-16
C283 victim_36 aggressor_36 6.0237e-16
C284 victim_37 aggressor_37 6.0237e-16
C285 victim_38 aggressor_38 6.0237e-16
C286 victim_39 aggressor_39 6.0237e-16
C287 victim_40 aggressor_40 6.0237e-16
C288 victim_41 aggressor_41 6.0237e-16
C289 victim_42 aggressor_42 6.0237e-16
C290 victim_43 aggressor_43 6.0237e-16
C291 victim_44 aggressor_44 6.0237e-16
C292 victim_45 aggressor_45 6.0237e-16
C293 victim_46 aggressor_46 6.0237e-16
C294 victim_47 aggressor_47 6.0237e-16
C295 victim_48 aggressor_48 6.0237e-16
C296 victim_49 aggressor_49 6.0237e-16
C297 victim_50 aggressor_50 6.0237e-16
C298 victim_51 aggressor_51 6.0237e-16
C299 victim_receiver_3_GATE_N aggressor_receiver_D 3.01185e-16
.ends coupled_net
