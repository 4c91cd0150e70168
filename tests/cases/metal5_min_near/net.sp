* metal5_min_near: victim and aggressor lines. Written by `wisket nets` from case.toml; do not edit.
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
C73 victim_24 0 2.14901e-16
C74 victim_25 0 2.82406e-16
C75 victim_26 0 2.82406e-16
C76 victim_27 0 2.82406e-16
C77 victim_28 0 2.82406e-16
C78 victim_29 0 2.82406e-16
C79 victim_30 0 2.82406e-16
C80 victim_31 0 2.82406e-16
C81 victim_32 0 2.82406e-16
C82 victim_33 0 2.82406e-16
C83 victim_34 0 2.82406e-16
C84 victim_35 0 2.82406e-16
C85 victim_36 0 2.82406e-16
C86 victim_37 0 2.82406e-16
C87 victim_38 0 2.82406e-16
C88 victim_39 0 2.82406e-16
C89 victim_40 0 2.82406e-16
C90 victim_41 0 2.82406e-16
C91 victim_42 0 2.82406e-16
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
R121 aggressor_23 aggressor_receiver_D 2.2
C122 aggressor_driver_Q 0 7.36982e-17
C123 aggressor_1 0 1.47396e-16
C124 aggressor_2 0 1.47396e-16
C125 aggressor_3 0 1.47396e-16
C126 aggressor_4 0 1.47396e-16
C127 aggressor_5 0 1.47396e-16
C128 aggressor_6 0 1.47396e-16
C129 aggressor_7 0 1.47396e-16
C130 aggressor_8 0 1.47396e-16
C131 aggressor_9 0 1.47396e-16
C132 aggressor_10 0 1.47396e-16
C133 aggressor_11 0 1.47396e-16
C134 aggressor_12 0 1.47396e-16
C135 aggressor_13 0 1.47396e-16
C136 aggressor_14 0 1.47396e-16
C137 aggressor_15 0 1.47396e-16
C138 aggressor_16 0 1.47396e-16
C139 aggressor_17 0 1.47396e-16
C140 aggressor_18 0 1.47396e-16
C141 aggressor_19 0 1.47396e-16
C142 aggressor_20 0 1.47396e-16
C143 aggressor_21 0 1.47396e-16
C144 aggressor_22 0 1.47396e-16
C145 aggressor_23 0 1.47396e-16
C146 aggressor_receiver_D 0 7.36982e-17
* coupling
C147 victim_24 aggressor_driver_Q 5.74989e-16
C148 victim_23 aggressor_1 1.14998e-15
C149 victim_22 aggressor_2 1.14998e-15
C150 victim_21 aggressor_3 1.14998e-15
C151 victim_20 aggressor_4 1.14998e-15
C152 victim_19 aggressor_5 1.14998e-15
C153 victim_18 aggressor_6 1.14998e-15
C154 victim_17 aggressor_7 1.14998e-15
C155 victim_16 aggressor_8 1.14998e-15
C156 victim_15 aggressor_9 1.14998e-15
C157 victim_14 aggressor_10 1.14998e-15
C158 victim_13 aggressor_11 1.14998e-15
C159 victim_12 aggressor_12 1.14998e-15
C160 victim_11 aggressor_13 1.14998e-15
C161 victim_10 aggressor_14 1.14998e-15
C162 victim_9 aggressor_15 1.14998e-15
C163 victim_8 aggressor_16 1.14998e-15
C164 victim_7 aggressor_17 1.14998e-15
C165 victim_6 aggressor_18 1.14998e-15
C166 victim_5 aggressor_19 1.14998e-15
C167 victim_4 aggressor_20 1.14998e-15
C168 victim_3 aggressor_21 1.14998e-15
C169 victim_2 aggressor_22 1.14998e-15
C170 victim_1 aggressor_23 1.14998e-15
C171 victim_driver_Q aggressor_receiver_D 5.74989e-16
.ends coupled_net
