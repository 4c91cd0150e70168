# drawn by `wisket nets` from the plan's seed 20261221; the length cap at ss is 1861.1 um; do not edit
name = "metal2_min_near"
corner = "tt"
layer = "Metal2"
width_um = 0.2
spacing_um = 0.21
length_um = 360
coupling = "near"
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
pin = "GATE"
capacitance_ff = 2.90408
tap_um = 100
stub_um = 55

[[receivers]]
instance = "victim_receiver_2"
cell = "sg13g2_sdfbbp_1"
pin = "SCE"
capacitance_ff = 3.65507
tap_um = 360
stub_um = 0

[aggressor]
instance = "aggressor_driver"
cell = "sg13g2_dfrbp_2"
pin = "Q"
max_capacitance_ff = 600

[aggressor_receiver]
instance = "aggressor_receiver"
cell = "sg13g2_dlhq_1"
pin = "D"
capacitance_ff = 2.67849
