* metal3_min_whole: victim and aggressor lines. Written by `wisket nets` from case.toml; do not edit.
.subckt coupled_net victim_driver_Q victim_receiver_1_SCE victim_receiver_2_CLK victim_receiver_3_GATE_N aggressor_driver_Q aggressor_receiver_D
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
R53 victim_30 victim_53 2.2
R54 victim_53 victim_54 2.2
R55 victim_54 victim_receiver_1_SCE 2.2
R56 victim_36 victim_55 2.2
R57 victim_55 victim_receiver_2_CLK 2.2
C58 victim_driver_Q 0 8.68885e-17
C59 victim_1 0 1.73777e-16
C60 victim_2 0 1.73777e-16
C61 victim_3 0 1.73777e-16
C62 victim_4 0 1.73777e-16
C63 victim_5 0 1.73777e-16
C64 victim_6 0 1.73777e-16
C65 victim_7 0 1.73777e-16
C66 victim_8 0 1.73777e-16
C67 victim_9 0 1.73777e-16
C68 victim_10 0 1.73777e-16
C69 victim_11 0 1.73777e-16
C70 victim_12 0 1.73777e-16
C71 victim_13 0 1.73777e-16
C72 victim_14 0 1.73777e-16
C73 victim_15 0 1.73777e-16
C74 victim_16 0 1.73777e-16
C75 victim_17 0 1.73777e-16
C76 victim_18 0 1.73777e-16
C77 victim_19 0 1.73777e-16
C78 victim_20 0 1.73777e-16
C79 victim_21 0 1.73777e-16
C80 victim_22 0 1.73777e-16
C81 victim_23 0 1.73777e-16
C82 victim_24 0 1.73777e-16
C83 victim_25 0 1.73777e-16
C84 victim_26 0 1.73777e-16
C85 victim_27 0 1.73777e-16
C86 victim_28 0 1.73777e-16
C87 victim_29 0 1.73777e-16
C88 victim_30 0 3.36534e-16
C89 victim_31 0 1.73777e-16
C90 victim_32 0 1.73777e-16
C91 victim_33 0 1.73777e-16
C92 victim_34 0 1.73777e-16
C93 victim_35 0 1.73777e-16
C94 victim_36 0 3.36534e-16
C95 victim_37 0 1.73777e-16
C96 victim_38 0 1.73777e-16
C97 victim_39 0 1.73777e-16
C98 victim_40 0 1.73777e-16
C99 victim_41 0 1.73777e-16
C100 victim_42 0 1.73777e-16
C101 victim_43 0 1.73777e-16
C102 victim_44 0 1.73777e-16
C103 victim_45 0 1.73777e-16
C104 victim_46 0 1.73777e-16
C105 victim_47 0 1.73777e-16
C106 victim_48 0 1.73777e-16
C107 victim_49 0 1.73777e-16
C108 victim_50 0 1.73777e-16
C109 victim_51 0 1.73777e-16
C110 victim_receiver_3_GATE_N 0 8.68885e-17
C111 victim_53 0 3.25514e-16
C112 victim_54 0 3.25514e-16
C113 victim_receiver_1_SCE 0 1.62757e-16
C114 victim_55 0 3.25514e-16
C115 victim_receiver_2_CLK 0 1.62757e-16
* aggressor
R116 aggressor_driver_Q aggressor_1 2.2
R117 aggressor_1 aggressor_2 2.2
R118 aggressor_2 aggressor_3 2.2
R119 aggressor_3 aggressor_4 2.2
R120 aggressor_4 aggressor_5 2.2
R121 aggressor_5 aggressor_6 2.2
R122 aggressor_6 aggressor_7 2.2
R123 aggressor_7 aggressor_8 2.2
R124 aggressor_8 aggressor_9 2.2
R125 aggressor_9 aggressor_10 2.2
R126 aggressor_10 aggressor_11 2.2
R127 aggressor_11 aggressor_12 2.2
R128 aggressor_12 aggressor_13 2.2
R129 aggressor_13 aggressor_14 2.2
R130 aggressor_14 aggressor_15 2.2
R131 aggressor_15 aggressor_16 2.2
R132 aggressor_16 aggressor_17 2.2
R133 aggressor_17 aggressor_18 2.2
R134 aggressor_18 aggressor_19 2.2
R135 aggressor_19 aggressor_20 2.2
R136 aggressor_20 aggressor_21 2.2
R137 aggressor_21 aggressor_22 2.2
R138 aggressor_22 aggressor_23 2.2
R139 aggressor_23 aggressor_24 2.2
R140 aggressor_24 aggressor_25 2.2
R141 aggressor_25 aggressor_26 2.2
R142 aggressor_26 aggressor_27 2.2
R143 aggressor_27 aggressor_28 2.2
R144 aggressor_28 aggressor_29 2.2
R145 aggressor_29 aggressor_30 2.2
R146 aggressor_30 aggressor_31 2.2
R147 aggressor_31 aggressor_32 2.2
R148 aggressor_32 aggressor_33 2.2
R149 aggressor_33 aggressor_34 2.2
R150 aggressor_34 aggressor_35 2.2
R151 aggressor_35 aggressor_36 2.2
R152 aggressor_36 aggressor_37 2.2
R153 aggressor_37 aggressor_38 2.2
R154 aggressor_38 aggressor_39 2.2
R155 aggressor_39 aggressor_40 2.2
R156 aggressor_40 aggressor_41 2.2
R157 aggressor_41 aggressor_42 2.2
R158 aggressor_42 aggressor_43 2.2
R159 aggressor_43 aggressor_44 2.2
R160 aggressor_44 aggressor_45 2.2
R161 aggressor_45 aggressor_46 2.2
R162 aggressor_46 aggressor_47 2.2
R163 aggressor_47 aggressor_48 2.2
R164 aggressor_48 aggressor_49 2.2
R165 aggressor_49 aggressor_50 2.2
R166 aggressor_50 aggressor_51 2.2
R167 aggressor_51 aggressor_receiver_D 2.2
C168 aggressor_driver_Q 0 8.68885e-17
C169 aggressor_1 0 1.73777e-16
C170 aggressor_2 0 1.73777e-16
C171 aggressor_3 0 1.73777e-16
C172 aggressor_4 0 1.73777e-16
C173 aggressor_5 0 1.73777e-16
C174 aggressor_6 0 1.73777e-16
C175 aggressor_7 0 1.73777e-16
C176 aggressor_8 0 1.73777e-16
C177 aggressor_9 0 1.73777e-16
C178 aggressor_10 0 1.73777e-16
C179 aggressor_11 0 1.73777e-16
C180 aggressor_12 0 1.73777e-16
C181 aggressor_13 0 1.73777e-16
C182 aggressor_14 0 1.73777e-16
C183 aggressor_15 0 1.73777e-16
C184 aggressor_16 0 1.73777e-16
C185 aggressor_17 0 1.73777e-16
C186 aggressor_18 0 1.73777e-16
C187 aggressor_19 0 1.73777e-16
C188 aggressor_20 0 1.73777e-16
C189 aggressor_21 0 1.73777e-16
C190 aggressor_22 0 1.73777e-16
C191 aggressor_23 0 1.73777e-16
C192 aggressor_24 0 1.73777e-16
C193 aggressor_25 0 1.73777e-16
C194 aggressor_26 0 1.73777e-16
C195 aggressor_27 0 1.73777e-16
C196 aggressor_28 0 1.73777e-16
C197 aggressor_29 0 1.73777e-16
C198 aggressor_30 0 1.73777e-16
C199 aggressor_31 0 1.73777e-16
C200 aggressor_32 0 1.73777e-16
C201 aggressor_33 0 1.73777e-16
C202 aggressor_34 0 1.73777e-16
C203 aggressor_35 0 1.73777e-16
C204 aggressor_36 0 1.73777e-16
C205 aggressor_37 0 1.73777e-16
C206 aggressor_38 0 1.73777e-16
C207 aggressor_39 0 1.73777e-16
C208 aggressor_40 0 1.73777e-16
C209 aggressor_41 0 1.73777e-16
C210 aggressor_42 0 1.73777e-16
C211 aggressor_43 0 1.73777e-16
C212 aggressor_44 0 1.73777e-16
C213 aggressor_45 0 1.73777e-16
C214 aggressor_46 0 1.73777e-16
C215 aggressor_47 0 1.73777e-16
C216 aggressor_48 0 1.73777e-16
C217 aggressor_49 0 1.73777e-16
C218 aggressor_50 0 1.73777e-16
C219 aggressor_51 0 1.73777e-16
C220 aggressor_receiver_D 0 8.68885e-17
* coupling
C221 victim_receiver_3_GATE_N aggressor_driver_Q 5.70894e-16
C222 victim_51 aggressor_1 1.14179e-15
C223 victim_50 aggressor_2 1.14179e-15
C224 victim_49 aggressor_3 1.14179e-15
C225 victim_48 aggressor_4 1.14179e-15
C226 victim_47 aggressor_5 1.14179e-15
C227 victim_46 aggressor_6 1.14179e-15
C228 victim_45 aggressor_7 1.14179e-15
C229 victim_44 aggressor_8 1.14179e-15
C230 victim_43 aggressor_9 1.14179e-15
C231 victim_42 aggressor_10 1.14179e-15
C232 victim_41 aggressor_11 1.14179e-15
C233 victim_40 aggressor_12 1.14179e-15
C234 victim_39 aggressor_13 1.14179e-15
C235 victim_38 aggressor_14 1.14179e-15
C236 victim_37 aggressor_15 1.14179e-15
C237 victim_36 aggressor_16 1.14179e-15
C238 victim_35 aggressor_17 1.14179e-15
C239 victim_34 aggressor_18 1.14179e-15
C240 victim_33 aggressor_19 1.14179e-15
C241 victim_32 aggressor_20 1.14179e-15
C242 victim_31 aggressor_21 1.14179e-15
C243 victim_30 aggressor_22 1.14179e-15
C244 victim_29 aggressor_23 1.14179e-15
C245 victim_28 aggressor_24 1.14179e-15
C246 victim_27 aggressor_25 1.14179e-15
C247 victim_26 aggressor_26 1.14179e-15
C248 victim_25 aggressor_27 1.14179e-15
C249 victim_24 aggressor_28 1.14179e-15
C250 victim_23 aggressor_29 1.14179e-15
C251 victim_22 aggressor_30 1.14179e-15
C252 victim_21 aggressor_31 1.14179e-15
C253 victim_20 aggressor_32 1.14179e-15
C254 victim_19 aggressor_33 1.14179e-15
C255 victim_18 aggressor_34 1.14179e-15
C256 victim_17 aggressor_35 1.14179e-15
C257 victim_16 aggressor_36 1.14179e-15
C258 victim_15 aggressor_37 1.14179e-15
C259 victim_14 aggressor_38 1.14179e-15
C260 victim_13 aggressor_39 1.14179e-15
C261 victim_12 aggressor_40 1.14179e-15
C262 victim_11 aggressor_41 1.14179e-15
C263 victim_10 aggressor_42 1.14179e-15
C264 victim_9 aggressor_43 1.14179e-15
C265 victim_8 aggressor_44 1.14179e-15
C266 victim_7 aggressor_45 1.14179e-15
C267 victim_6 aggressor_46 1.14179e-15
C268 victim_5 aggressor_47 1.14179e-15
C269 victim_4 aggressor_48 1.14179e-15
C270 victim_3 aggressor_49 1.14179e-15
C271 victim_2 aggressor_50 1.14179e-15
C272 victim_1 aggressor_51 1.14179e-15
C273 victim_driver_Q aggressor_receiver_D 5.70894e-16
.ends coupled_net
