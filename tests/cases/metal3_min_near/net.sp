* metal3_min_near: victim and aggressor lines. Written by `wisket nets` from case.toml; do not edit.
.subckt coupled_net victim_driver_Q victim_receiver_1_GATE_N aggressor_driver_Q aggressor_receiver_D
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
R42 victim_41 victim_receiver_1_GATE_N 2.2
C43 victim_driver_Q 0 8.68885e-17
C44 victim_1 0 1.73777e-16
C45 victim_2 0 1.73777e-16
C46 victim_3 0 1.73777e-16
C47 victim_4 0 1.73777e-16
C48 victim_5 0 1.73777e-16
C49 victim_6 0 1.73777e-16
C50 victim_7 0 1.73777e-16
C51 victim_8 0 1.73777e-16
C52 victim_9 0 1.73777e-16
C53 victim_10 0 1.73777e-16
C54 victim_11 0 1.73777e-16
C55 victim_12 0 1.73777e-16
C56 victim_13 0 1.73777e-16
C57 victim_14 0 1.73777e-16
C58 victim_15 0 1.73777e-16
C59 victim_16 0 1.73777e-16
C60 victim_17 0 1.73777e-16
C61 victim_18 0 1.73777e-16
C62 victim_19 0 1.73777e-16
C63 victim_20 0 1.73777e-16
C64 victim_21 0 2.49645e-16
C65 victim_22 0 3.25514e-16
C66 victim_23 0 3.25514e-16
C67 victim_24 0 3.25514e-16
C68 victim_25 0 3.25514e-16
C69 victim_26 0 3.25514e-16
C70 victim_27 0 3.25514e-16
C71 victim_28 0 3.25514e-16
C72 victim_29 0 3.25514e-16
C73 victim_30 0 3.25514e-16
C74 victim_31 0 3.25514e-16
C75 victim_32 0 3.25514e-16
C76 victim_33 0 3.25514e-16
C77 victim_34 0 3.25514e-16
C78 victim_35 0 3.25514e-16
C79 victim_36 0 3.25514e-16
C80 victim_37 0 3.25514e-16
C81 victim_38 0 3.25514e-16
C82 victim_39 0 3.25514e-16
C83 victim_40 0 3.25514e-16
C84 victim_41 0 3.25514e-16
C85 victim_receiver_1_GATE_N 0 1.62757e-16
* aggressor
R86 aggressor_driver_Q aggressor_1 2.2
R87 aggressor_1 aggressor_2 2.2
R88 aggressor_2 aggressor_3 2.2
R89 aggressor_3 aggressor_4 2.2
R90 aggressor_4 aggressor_5 2.2
R91 aggressor_5 aggressor_6 2.2
R92 aggressor_6 aggressor_7 2.2
R93 aggressor_7 aggressor_8 2.2
R94 aggressor_8 aggressor_9 2.2
R95 aggressor_9 aggressor_10 2.2
R96 aggressor_10 aggressor_11 2.2
R97 aggressor_11 aggressor_12 2.2
R98 aggressor_12 aggressor_13 2.2
R99 aggressor_13 aggressor_14 2.2
R100 aggressor_14 aggressor_15 2.2
R101 aggressor_15 aggressor_16 2.2
R102 aggressor_16 aggressor_17 2.2
R103 aggressor_17 aggressor_18 2.2
R104 aggressor_18 aggressor_19 2.2
R105 aggressor_19 aggressor_20 2.2
R106 aggressor_20 aggressor_receiver_D 2.2
C107 aggressor_driver_Q 0 8.68885e-17
C108 aggressor_1 0 1.73777e-16
C109 aggressor_2 0 1.73777e-16
C110 aggressor_3 0 1.73777e-16
C111 aggressor_4 0 1.73777e-16
C112 aggressor_5 0 1.73777e-16
C113 aggressor_6 0 1.73777e-16
C114 aggressor_7 0 1.73777e-16
C115 aggressor_8 0 1.73777e-16
C116 aggressor_9 0 1.73777e-16
C117 aggressor_10 0 1.73777e-16
C118 aggressor_11 0 1.73777e-16
C119 aggressor_12 0 1.73777e-16
C120 aggressor_13 0 1.73777e-16
C121 aggressor_14 0 1.73777e-16
C122 aggressor_15 0 1.73777e-16
C123 aggressor_16 0 1.73777e-16
C124 aggressor_17 0 1.73777e-16
C125 aggressor_18 0 1.73777e-16
C126 aggressor_19 0 1.73777e-16
C127 aggressor_20 0 1.73777e-16
C128 aggressor_receiver_D 0 8.68885e-17
* coupling
C129 victim_driver_Q aggressor_driver_Q 5.70894e-16
C130 victim_1 aggressor_1 1.14179e-15
C131 victim_2 aggressor_2 1.14179e-15
C132 victim_3 aggressor_3 1.14179e-15
C133 victim_4 aggressor_4 1.14179e-15
C134 victim_5 aggressor_5 1.14179e-15
C135 victim_6 aggressor_6 1.14179e-15
C136 victim_7 aggressor_7 1.14179e-15
C137 victim_8 aggressor_8 1.14179e-15
C138 victim_9 aggressor_9 1.14179e-15
C139 victim_10 aggressor_10 1.14179e-15
C140 victim_11 aggressor_11 1.14179e-15
C141 victim_12 aggressor_12 1.14179e-15
C142 victim_13 aggressor_13 1.14179e-15
C143 victim_14 aggressor_14 1.14179e-15
C144 victim_15 aggressor_15 1.14179e-15
C145 victim_16 aggressor_16 1.14179e-15
C146 victim_17 aggressor_17 1.14179e-15
C147 victim_18 aggressor_18 1.14179e-15
C148 victim_19 aggressor_19 1.14179e-15
C149 victim_20 aggressor_20 1.14179e-15
C150 victim_21 aggressor_receiver_D 5.70894e-16
.ends coupled_net
