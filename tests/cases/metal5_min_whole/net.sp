* metal5_min_whole: victim and aggressor lines. Written by `wisket nets` from case.toml; do not edit.
.subckt coupled_net victim_driver_Q victim_receiver_1_D victim_receiver_2_SCE aggressor_driver_Q aggressor_receiver_D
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
R42 victim_41 victim_receiver_2_SCE 2.2
R43 victim_26 victim_43 2.2
R44 victim_43 victim_44 2.2
R45 victim_44 victim_45 2.2
R46 victim_45 victim_46 2.2
R47 victim_46 victim_47 2.2
R48 victim_47 victim_receiver_1_D 2.2
C49 victim_driver_Q 0 7.36982e-17
C50 victim_1 0 1.47396e-16
C51 victim_2 0 1.47396e-16
C52 victim_3 0 1.47396e-16
C53 victim_4 0 1.47396e-16
C54 victim_5 0 1.47396e-16
C55 victim_6 0 1.47396e-16
C56 victim_7 0 1.47396e-16
C57 victim_8 0 1.47396e-16
C58 victim_9 0 1.47396e-16
C59 victim_10 0 1.47396e-16
C60 victim_11 0 1.47396e-16
C61 victim_12 0 1.47396e-16
C62 victim_13 0 1.47396e-16
C63 victim_14 0 1.47396e-16
C64 victim_15 0 1.47396e-16
C65 victim_16 0 1.47396e-16
C66 victim_17 0 1.47396e-16
C67 victim_18 0 1.47396e-16
C68 victim_19 0 1.47396e-16
C69 victim_20 0 1.47396e-16
C70 victim_21 0 1.47396e-16
C71 victim_22 0 1.47396e-16
C72 victim_23 0 1.47396e-16
C73 victim_24 0 1.47396e-16
C74 victim_25 0 1.47396e-16
C75 victim_26 0 2.88599e-16
C76 victim_27 0 1.47396e-16
C77 victim_28 0 1.47396e-16
C78 victim_29 0 1.47396e-16
C79 victim_30 0 1.47396e-16
C80 victim_31 0 1.47396e-16
C81 victim_32 0 1.47396e-16
C82 victim_33 0 1.47396e-16
C83 victim_34 0 1.47396e-16
C84 victim_35 0 1.47396e-16
C85 victim_36 0 1.47396e-16
C86 victim_37 0 1.47396e-16
C87 victim_38 0 1.47396e-16
C88 victim_39 0 1.47396e-16
C89 victim_40 0 1.47396e-16
C90 victim_41 0 1.47396e-16
C91 victim_receiver_2_SCE 0 7.36982e-17
C92 victim_43 0 2.82406e-16
C93 victim_44 0 2.82406e-16
C94 victim_45 0 2.82406e-16
C95 victim_46 0 2.82406e-16
C96 victim_47 0 2.82406e-16
C97 victim_receiver_1_D 0 1.41203e-16
* aggressor
R98 aggressor_driver_Q aggressor_1 2.2
R99 aggressor_1 aggressor_2 2.2
R100 aggressor_2 aggressor_3 2.2
R101 aggressor_3 aggressor_4 2.2
R102 aggressor_4 aggressor_5 2.2
R103 aggressor_5 aggressor_6 2.2
R104 aggressor_6 aggressor_7 2.2
R105 aggressor_7 aggressor_8 2.2
R106 aggressor_8 aggressor_9 2.2
R107 aggressor_9 aggressor_10 2.2
R108 aggressor_10 aggressor_11 2.2
R109 aggressor_11 aggressor_12 2.2
R110 aggressor_12 aggressor_13 2.2
R111 aggressor_13 aggressor_14 2.2
R112 aggressor_14 aggressor_15 2.2
R113 aggressor_15 aggressor_16 2.2
R114 aggressor_16 aggressor_17 2.2
R115 aggressor_17 aggressor_18 2.2
R116 aggressor_18 aggressor_19 2.2
R117 aggressor_19 aggressor_20 2.2
R118 aggressor_20 aggressor_21 2.2
R119 aggressor_21 aggressor_22 2.2
R120 aggressor_22 aggressor_23 2.2
R121 aggressor_23 aggressor_24 2.2
R122 aggressor_24 aggressor_25 2.2
R123 aggressor_25 aggressor_26 2.2
R124 aggressor_26 aggressor_27 2.2
R125 aggressor_27 aggressor_28 2.2
R126 aggressor_28 aggressor_29 2.2
R127 aggressor_29 aggressor_30 2.2
R128 aggressor_30 aggressor_31 2.2
R129 aggressor_31 aggressor_32 2.2
R130 aggressor_32 aggressor_33 2.2
R131 aggressor_33 aggressor_34 2.2
R132 aggressor_34 aggressor_35 2.2
R133 aggressor_35 aggressor_36 2.2
R134 aggressor_36 aggressor_37 2.2
R135 aggressor_37 aggressor_38 2.2
R136 aggressor_38 aggressor_39 2.2
R137 aggressor_39 aggressor_40 2.2
R138 aggressor_40 aggressor_41 2.2
R139 aggressor_41 aggressor_receiver_D 2.2
C140 aggressor_driver_Q 0 7.36982e-17
C141 aggressor_1 0 1.47396e-16
C142 aggressor_2 0 1.47396e-16
C143 aggressor_3 0 1.47396e-16
C144 aggressor_4 0 1.47396e-16
C145 aggressor_5 0 1.47396e-16
C146 aggressor_6 0 1.47396e-16
C147 aggressor_7 0 1.47396e-16
C148 aggressor_8 0 1.47396e-16
C149 aggressor_9 0 1.47396e-16
C150 aggressor_10 0 1.47396e-16
C151 aggressor_11 0 1.47396e-16
C152 aggressor_12 0 1.47396e-16
C153 aggressor_13 0 1.47396e-16
C154 aggressor_14 0 1.47396e-16
C155 aggressor_15 0 1.47396e-16
C156 aggressor_16 0 1.47396e-16
C157 aggressor_17 0 1.47396e-16
C158 aggressor_18 0 1.47396e-16
C159 aggressor_19 0 1.47396e-16
C160 aggressor_20 0 1.47396e-16
C161 aggressor_21 0 1.47396e-16
C162 aggressor_22 0 1.47396e-16
C163 aggressor_23 0 1.47396e-16
C164 aggressor_24 0 1.47396e-16
C165 aggressor_25 0 1.47396e-16
C166 aggressor_26 0 1.47396e-16
C167 aggressor_27 0 1.47396e-16
C168 aggressor_28 0 1.47396e-16
C169 aggressor_29 0 1.47396e-16
C170 aggressor_30 0 1.47396e-16
C171 aggressor_31 0 1.47396e-16
C172 aggressor_32 0 1.47396e-16
C173 aggressor_33 0 1.47396e-16
C174 aggressor_34 0 1.47396e-16
C175 aggressor_35 0 1.47396e-16
C176 aggressor_36 0 1.47396e-16
C177 aggressor_37 0 1.47396e-16
C178 aggressor_38 0 1.47396e-16
C179 aggressor_39 0 1.47396e-16
C180 aggressor_40 0 1.47396e-16
C181 aggressor_41 0 1.47396e-16
C182 aggressor_receiver_D 0 7.36982e-17
* coupling
C183 victim_receiver_2_SCE aggressor_driver_Q 5.74989e-16
C184 victim_41 aggressor_1 1.14998e-15
C185 victim_40 aggressor_2 1.14998e-15
C186 victim_39 aggressor_3 1.14998e-15
C187 victim_38 aggressor_4 1.14998e-15
C188 victim_37 aggressor_5 1.14998e-15
C189 victim_36 aggressor_6 1.14998e-15
C190 victim_35 aggressor_7 1.14998e-15
C191 victim_34 aggressor_8 1.14998e-15
C192 victim_33 aggressor_9 1.14998e-15
C193 victim_32 aggressor_10 1.14998e-15
C194 victim_31 aggressor_11 1.14998e-15
C195 victim_30 aggressor_12 1.14998e-15
C196 victim_29 aggressor_13 1.14998e-15
C197 victim_28 aggressor_14 1.14998e-15
C198 victim_27 aggressor_15 1.14998e-15
C199 victim_26 aggressor_16 1.14998e-15
C200 victim_25 aggressor_17 1.14998e-15
C201 victim_24 aggressor_18 1.14998e-15
C202 victim_23 aggressor_19 1.14998e-15
C203 victim_22 aggressor_20 1.14998e-15
C204 victim_21 aggressor_21 1.14998e-15
C205 victim_20 aggressor_22 1.14998e-15
C206 victim_19 aggressor_23 1.14998e-15
C207 victim_18 aggressor_24 1.14998e-15
C208 victim_17 aggressor_25 1.14998e-15
C209 victim_16 aggressor_26 1.14998e-15
C210 victim_15 aggressor_27 1.14998e-15
C211 victim_14 aggressor_28 1.14998e-15
C212 victim_13 aggressor_29 1.14998e-15
C213 victim_12 aggressor_30 1.14998e-15
C214 victim_11 aggressor_31 1.14998e-15
C215 victim_10 aggressor_32 1.14998e-15
C216 victim_9 aggressor_33 1.14998e-15
C217 victim_8 aggressor_34 1.14998e-15
C218 victim_7 aggressor_35 1.14998e-15
C219 victim_6 aggressor_36 1.14998e-15
C220 victim_5 aggressor_37 1.14998e-15
C221 victim_4 aggressor_38 1.14998e-15
C222 victim_3 aggressor_39 1.14998e-15
C223 victim_2 aggressor_40 1.14998e-15
C224 victim_1 aggressor_41 1.14998e-15
C225 victim_driver_Q aggressor_receiver_D 5.74989e-16
.ends coupled_net
