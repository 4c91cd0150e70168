# drawn by `wisket nets` from the plan's seed 20261221; the length cap at ss is 1623.1 um; do not edit
name = "metal4_double_far"
corner = "tt"
layer = "Metal4"
width_um = 0.2
spacing_um = 0.42
length_um = 480
coupling = "far"
direction = "opposite"
segment_um = 5

[driver]
instance = "victim_driver"
cell = "sg13g2_dlhq_1"
pin = "Q"
max_capacitance_ff = 300

[[receivers]]
instance = "victim_receiver_1"
cell = "sg13g2_sdfbbp_1"
pin = "SCE"
capacitance_ff = 3.65507
tap_um = 400
stub_um = 20

[[receivers]]
instance = "victim_receiver_2"
cell = "sg13g2_sdfbbp_1"
pin = "SCE"
capacitance_ff = 3.65507
tap_um = 480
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
