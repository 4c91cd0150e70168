# drawn by `wisket nets` from the plan's seed 20261221; the length cap at ss is 904.5 um; do not edit
name = "metal2_min_far"
corner = "tt"
layer = "Metal2"
width_um = 0.2
spacing_um = 0.21
length_um = 550
coupling = "far"
direction = "opposite"
segment_um = 5

[driver]
instance = "victim_driver"
cell = "sg13g2_dfrbp_1"
pin = "Q"
max_capacitance_ff = 300

[[receivers]]
instance = "victim_receiver_1"
cell = "sg13g2_dllrq_1"
pin = "D"
capacitance_ff = 2.52821
tap_um = 275
stub_um = 50

[[receivers]]
instance = "victim_receiver_2"
cell = "sg13g2_dlhq_1"
pin = "D"
capacitance_ff = 2.67849
tap_um = 385
stub_um = 20

[[receivers]]
instance = "victim_receiver_3"
cell = "sg13g2_dlhq_1"
pin = "GATE"
capacitance_ff = 2.90408
tap_um = 550
stub_um = 0

[aggressor]
instance = "aggressor_driver"
cell = "sg13g2_dfrbp_2"
pin = "Q"
max_capacitance_ff = 600

[aggressor_receiver]
instance = "aggressor_receiver"
cell = "sg13g2_dllrq_1"
pin = "D"
capacitance_ff = 2.52821
