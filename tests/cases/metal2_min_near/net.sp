* metal2_min_near: victim and aggressor lines. Written by `wisket nets` from case.toml; do not edit.
.subckt coupled_net victim_driver_Q victim_receiver_1_GATE victim_receiver_2_SCE aggressor_driver_Q aggressor_receiver_D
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
R72 victim_71 victim_receiver_2_SCE 2.2
R73 victim_20 victim_73 2.2
R74 victim_73 victim_74 2.2
R75 victim_74 victim_75 2.2
R76 victim_75 victim_76 2.2
R77 victim_76 victim_77 2.2
R78 victim_77 victim_78 2.2
R79 victim_78 victim_79 2.2
R80 victim_79 victim_80 2.2
R81 victim_80 victim_81 2.2
R82 victim_81 victim_82 2.2
R83 victim_82 victim_receiver_1_GATE 2.2
C84 victim_driver_Q 0 1.00306e-16
C85 victim_1 0 2.00611e-16
C86 victim_2 0 2.00611e-16
C87 victim_3 0 2.00611e-16
C88 victim_4 0 2.00611e-16
C89 victim_5 0 2.00611e-16
C90 victim_6 0 2.00611e-16
C91 victim_7 0 2.00611e-16
C92 victim_8 0 2.00611e-16
C93 victim_9 0 2.00611e-16
C94 victim_10 0 2.00611e-16
C95 victim_11 0 2.00611e-16
C96 victim_12 0 2.00611e-16
C97 victim_13 0 2.00611e-16
C98 victim_14 0 2.00611e-16
C99 victim_15 0 2.00611e-16
C100 victim_16 0 2.00611e-16
C101 victim_17 0 2.00611e-16
C102 victim_18 0 2.00611e-16
C103 victim_19 0 2.00611e-16
C104 victim_20 0 3.83691e-16
C105 victim_21 0 2.00611e-16
C106 victim_22 0 2.00611e-16
C107 victim_23 0 2.00611e-16
C108 victim_24 0 2.00611e-16
C109 victim_25 0 2.00611e-16
C110 victim_26 0 2.00611e-16
C111 victim_27 0 2.00611e-16
C112 victim_28 0 2.00611e-16
C113 victim_29 0 2.00611e-16
C114 victim_30 0 2.00611e-16
C115 victim_31 0 2.00611e-16
C116 victim_32 0 2.00611e-16
C117 victim_33 0 2.00611e-16
C118 victim_34 0 2.00611e-16
C119 victim_35 0 2.00611e-16
C120 victim_36 0 2.83386e-16
C121 victim_37 0 3.6616e-16
C122 victim_38 0 3.6616e-16
C123 victim_39 0 3.6616e-16
C124 victim_40 0 3.6616e-16
C125 victim_41 0 3.6616e-16
C126 victim_42 0 3.6616e-16
C127 victim_43 0 3.6616e-16
C128 victim_44 0 3.6616e-16
C129 victim_45 0 3.6616e-16
C130 victim_46 0 3.6616e-16
C131 victim_47 0 3.6616e-16
C132 victim_48 0 3.6616e-16
C133 victim_49 0 3.6616e-16
C134 victim_50 0 3.6616e-16
C135 victim_51 0 3.6616e-16
C136 victim_52 0 3.6616e-16
C137 victim_53 0 3.6616e-16
C138 victim_54 0 3.6616e-16
C139 victim_55 0 3.6616e-16
C140 victim_56 0 3.6616e-16
C141 victim_57 0 3.6616e-16
C142 victim_58 0 3.6616e-16
C143 victim_59 0 3.6616e-16
C144 victim_60 0 3.6616e-16
C145 victim_61 0 3.6616e-16
C146 victim_62 0 3.6616e-16
C147 victim_63 0 3.6616e-16
C148 victim_64 0 3.6616e-16
C149 victim_65 0 3.6616e-16
C150 victim_66 0 3.6616e-16
C151 victim_67 0 3.6616e-16
C152 victim_68 0 3.6616e-16
C153 victim_69 0 3.6616e-16
C154 victim_70 0 3.6616e-16
C155 victim_71 0 3.6616e-16
C156 victim_receiver_2_SCE 0 1.8308e-16
C157 victim_73 0 3.6616e-16
C158 victim_74 0 3.6616e-16
C159 victim_75 0 3.6616e-16
C160 victim_76 0 3.6616e-16
C161 victim_77 0 3.6616e-16
C162 victim_78 0 3.6616e-16
C163 victim_79 0 3.6616e-16
C164 victim_80 0 3.6616e-16
C165 victim_81 0 3.6616e-16
C166 victim_82 0 3.6616e-16
C167 victim_receiver_1_GATE 0 1.8308e-16
* aggressor
R168 aggressor_driver_Q aggressor_1 2.2
R169 aggressor_1 aggressor_2 2.2
R170 aggressor_2 aggressor_3 2.2
R171 aggressor_3 aggressor_4 2.2
R172 aggressor_4 aggressor_5 2.2
R173 aggressor_5 aggressor_6 2.2
R174 aggressor_6 aggressor_7 2.2
R175 aggressor_7 aggressor_8 2.2
R176 aggressor_8 aggressor_9 2.2
R177 aggressor_9 aggressor_10 2.2
R178 aggressor_10 aggressor_11 2.2
R179 aggressor_11 aggressor_12 2.2
R180 aggressor_12 aggressor_13 2.2
R181 aggressor_13 aggressor_14 2.2
R182 aggressor_14 aggressor_15 2.2
R183 aggressor_15 aggressor_16 2.2
R184 aggressor_16 aggressor_17 2.2
R185 aggressor_17 aggressor_18 2.2
R186 aggressor_18 aggressor_19 2.2
R187 aggressor_19 aggressor_20 2.2
R188 aggressor_20 aggressor_21 2.2
R189 aggressor_21 aggressor_22 2.2
R190 aggressor_22 aggressor_23 2.2
R191 aggressor_23 aggressor_24 2.2
R192 aggressor_24 aggressor_25 2.2
R193 aggressor_25 aggressor_26 2.2
R194 aggressor_26 aggressor_27 2.2
R195 aggressor_27 aggressor_28 2.2
R196 aggressor_28 aggressor_29 2.2
R197 aggressor_29 aggressor_30 2.2
R198 aggressor_30 aggressor_31 2.2
R199 aggressor_31 aggressor_32 2.2
R200 aggressor_32 aggressor_33 2.2
R201 aggressor_33 aggressor_34 2.2
R202 aggressor_34 aggressor_35 2.2
R203 aggressor_35 aggressor_receiver_D 2.2
C204 aggressor_driver_Q 0 1.00306e-16
C205 aggressor_1 0 2.00611e-16
C206 aggressor_2 0 2.00611e-16
C207 aggressor_3 0 2.00611e-16
C208 aggressor_4 0 2.00611e-16
C209 aggressor_5 0 2.00611e-16
C210 aggressor_6 0 2.00611e-16
C211 aggressor_7 0 2.00611e-16
C212 aggressor_8 0 2.00611e-16
C213 aggressor_9 0 2.00611e-16
C214 aggressor_10 0 2.00611e-16
C215 aggressor_11 0 2.00611e-16
C216 aggressor_12 0 2.00611e-16
C217 aggressor_13 0 2.00611e-16
C218 aggressor_14 0 2.00611e-16
C219 aggressor_15 0 2.00611e-16
C220 aggressor_16 0 2.00611e-16
C221 aggressor_17 0 2.00611e-16
C222 aggressor_18 0 2.00611e-16
C223 aggressor_19 0 2.00611e-16
C224 aggressor_20 0 2.00611e-16
C225 aggressor_21 0 2.00611e-16
C226 aggressor_22 0 2.00611e-16
C227 aggressor_23 0 2.00611e-16
C228 aggressor_24 0 2.00611e-16
C229 aggressor_25 0 2.00611e-16
C230 aggressor_26 0 2.00611e-16
C231 aggressor_27 0 2.00611e-16
C232 aggressor_28 0 2.00611e-16
C233 aggressor_29 0 2.00611e-16
C234 aggressor_30 0 2.00611e-16
C235 aggressor_31 0 2.00611e-16
C236 aggressor_32 0 2.00611e-16
C237 aggressor_33 0 2.00611e-16
C238 aggressor_34 0 2.00611e-16
C239 aggressor_35 0 2.00611e-16
C240 aggressor_receiver_D 0 1.00306e-16
* coupling
C241 victim_driver_Q aggressor_driver_Q 5.78828e-16
C242 victim_1 aggressor_1 1.15766e-15
C243 victim_2 aggressor_2 1.15766e-15
C244 victim_3 aggressor_3 1.15766e-15
C245 victim_4 aggressor_4 1.15766e-15
C246 victim_5 aggressor_5 1.15766e-15
C247 victim_6 aggressor_6 1.15766e-15
C248 victim_7 aggressor_7 1.15766e-15
C249 victim_8 aggressor_8 1.15766e-15
C250 victim_9 aggressor_9 1.15766e-15
C251 victim_10 aggressor_10 1.15766e-15
C252 victim_11 aggressor_11 1.15766e-15
C253 victim_12 aggressor_12 1.15766e-15
C254 victim_13 aggressor_13 1.15766e-15
C255 victim_14 aggressor_14 1.15766e-15
C256 victim_15 aggressor_15 1.15766e-15
C257 victim_16 aggressor_16 1.15766e-15
C258 victim_17 aggressor_17 1.15766e-15
C259 victim_18 aggressor_18 1.15766e-15
C260 victim_19 aggressor_19 1.15766e-15
C261 victim_20 aggressor_20 1.15766e-15
C262 victim_21 aggressor_21 1.15766e-15
C263 victim_22 aggressor_22 1.15766e-15
C264 victim_23 aggressor_23 1.15766e-15
C265 victim_24 aggressor_24 1.15766e-15
C266 victim_25 aggressor_25 1.15766e-15
C267 victim_26 aggressor_26 1.15766e-15
C268 victim_27 aggressor_27 1.15766e-15
C269 victim_28 aggressor_28 1.15766e-15
C270 victim_29 aggressor_29 1.15766e-15
C271 victim_30 aggressor_30 1.15766e-15
C272 victim_31 aggressor_31 1.15766e-15
C273 victim_32 aggressor_32 1.15766e-15
C274 victim_33 aggressor_33 1.15766e-15
C275 victim_34 aggressor_34 1.15766e-15
C276 victim_35 aggressor_35 1.15766e-15
C277 victim_36 aggressor_receiver_D 5.78828e-16
.ends coupled_net
