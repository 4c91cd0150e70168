# drawn by `wisket nets` from the plan's seed 20261221; the length cap at ss is 1094.6 um; do not edit
name = "metal4_min_far"
corner = "tt"
layer = "Metal4"
width_um = 0.2
spacing_um = 0.21
length_um = 670
coupling = "far"
direction = "same"
segment_um = 5

[driver]
instance = "victim_driver"
cell = "sg13g2_dfrbp_2"
pin = "Q"
max_capacitance_ff = 600

[[receivers]]
instance = "victim_receiver_1"
cell = "sg13g2_dlhq_1"
pin = "D"
capacitance_ff = 2.67849
tap_um = 400
stub_um = 25

[[receivers]]
instance = "victim_receiver_2"
cell = "sg13g2_dfrbp_2"
pin = "D"
capacitance_ff = 1.82643
tap_um = 670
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
