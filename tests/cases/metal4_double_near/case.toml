# drawn by `wisket nets` from the plan's seed 20261221; the length cap at ss is 1652.7 um; do not edit
name = "metal4_double_near"
corner = "tt"
layer = "Metal4"
width_um = 0.2
spacing_um = 0.42
length_um = 590
coupling = "near"
direction = "same"
segment_um = 5

[driver]
instance = "victim_driver"
cell = "sg13g2_sdfbbp_1"
pin = "Q"
max_capacitance_ff = 300

[[receivers]]
instance = "victim_receiver_1"
cell = "sg13g2_dfrbp_1"
pin = "CLK"
capacitance_ff = 3.31356
tap_um = 590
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
