# drawn by `wisket nets` from the plan's seed 20261221; the length cap at ss is 1649.0 um; do not edit
name = "metal2_double_far"
corner = "tt"
layer = "Metal2"
width_um = 0.2
spacing_um = 0.42
length_um = 890
coupling = "far"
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
pin = "SCE"
capacitance_ff = 3.65507
tap_um = 890
stub_um = 0

[aggressor]
instance = "aggressor_driver"
cell = "sg13g2_dlhq_1"
pin = "Q"
max_capacitance_ff = 300

[aggressor_receiver]
instance = "aggressor_receiver"
cell = "sg13g2_dllrq_1"
pin = "D"
capacitance_ff = 2.52821
