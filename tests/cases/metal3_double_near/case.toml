# drawn by `wisket nets` from the plan's seed 20261221; the length cap at ss is 1789.9 um; do not edit
name = "metal3_double_near"
corner = "tt"
layer = "Metal3"
width_um = 0.2
spacing_um = 0.42
length_um = 730
coupling = "near"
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
pin = "D"
capacitance_ff = 2.34519
tap_um = 730
stub_um = 0

[aggressor]
instance = "aggressor_driver"
cell = "sg13g2_sdfbbp_1"
pin = "Q"
max_capacitance_ff = 300

[aggressor_receiver]
instance = "aggressor_receiver"
cell = "sg13g2_dfrbp_1"
pin = "D"
capacitance_ff = 2.05245
