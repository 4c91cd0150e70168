# drawn by `wisket nets` from the plan's seed 20261221; the length cap at ss is 949.9 um; do not edit
name = "metal5_double_whole"
corner = "tt"
layer = "Metal5"
width_um = 0.2
spacing_um = 0.42
length_um = 260
coupling = "whole"
direction = "same"
segment_um = 5

[driver]
instance = "victim_driver"
cell = "sg13g2_dllrq_1"
pin = "Q"
max_capacitance_ff = 300

[[receivers]]
instance = "victim_receiver_1"
cell = "sg13g2_sdfbbp_1"
pin = "CLK"
capacitance_ff = 3.6821
tap_um = 55
stub_um = 40

[[receivers]]
instance = "victim_receiver_2"
cell = "sg13g2_sdfbbp_1"
pin = "CLK"
capacitance_ff = 3.6821
tap_um = 80
stub_um = 50

[[receivers]]
instance = "victim_receiver_3"
cell = "sg13g2_dllrq_1"
pin = "GATE_N"
capacitance_ff = 2.91576
tap_um = 260
stub_um = 0

[aggressor]
instance = "aggressor_driver"
cell = "sg13g2_sdfbbp_1"
pin = "Q"
max_capacitance_ff = 300

[aggressor_receiver]
instance = "aggressor_receiver"
cell = "sg13g2_sdfbbp_1"
pin = "D"
capacitance_ff = 2.34519
