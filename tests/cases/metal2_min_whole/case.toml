# drawn by `wisket nets` from the plan's seed 20261221; the length cap at ss is 528.3 um; do not edit
name = "metal2_min_whole"
corner = "tt"
layer = "Metal2"
width_um = 0.2
spacing_um = 0.21
length_um = 220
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
cell = "sg13g2_dllrq_1"
pin = "GATE_N"
capacitance_ff = 2.91576
tap_um = 55
stub_um = 25

[[receivers]]
instance = "victim_receiver_2"
cell = "sg13g2_dllrq_1"
pin = "GATE_N"
capacitance_ff = 2.91576
tap_um = 220
stub_um = 0

[aggressor]
instance = "aggressor_driver"
cell = "sg13g2_dfrbp_2"
pin = "Q"
max_capacitance_ff = 600

[aggressor_receiver]
instance = "aggressor_receiver"
cell = "sg13g2_sdfbbp_1"
pin = "D"
capacitance_ff = 2.34519
