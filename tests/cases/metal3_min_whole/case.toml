# drawn by `wisket nets` from the plan's seed 20261221; the length cap at ss is 532.9 um; do not edit
name = "metal3_min_whole"
corner = "tt"
layer = "Metal3"
width_um = 0.2
spacing_um = 0.21
length_um = 260
coupling = "whole"
direction = "opposite"
segment_um = 5

[driver]
instance = "victim_driver"
cell = "sg13g2_dfrbp_1"
pin = "Q"
max_capacitance_ff = 300

[[receivers]]
instance = "victim_receiver_1"
cell = "sg13g2_sdfbbp_1"
pin = "SCE"
capacitance_ff = 3.65507
tap_um = 150
stub_um = 15

[[receivers]]
instance = "victim_receiver_2"
cell = "sg13g2_dfrbp_1"
pin = "CLK"
capacitance_ff = 3.31356
tap_um = 180
stub_um = 10

[[receivers]]
instance = "victim_receiver_3"
cell = "sg13g2_dllrq_1"
pin = "GATE_N"
capacitance_ff = 2.91576
tap_um = 260
stub_um = 0

[aggressor]
instance = "aggressor_driver"
cell = "sg13g2_dfrbp_1"
pin = "Q"
max_capacitance_ff = 300

[aggressor_receiver]
instance = "aggressor_receiver"
cell = "sg13g2_dfrbp_2"
pin = "D"
capacitance_ff = 1.82643
