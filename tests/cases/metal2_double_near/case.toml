# drawn by `wisket nets` from the plan's seed 20261221; the length cap at ss is 1630.2 um; do not edit
name = "metal2_double_near"
corner = "tt"
layer = "Metal2"
width_um = 0.2
spacing_um = 0.42
length_um = 500
coupling = "near"
direction = "opposite"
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
tap_um = 140
stub_um = 10

[[receivers]]
instance = "victim_receiver_2"
cell = "sg13g2_dlhq_1"
pin = "GATE"
capacitance_ff = 2.90408
tap_um = 500
stub_um = 0

[aggressor]
instance = "aggressor_driver"
cell = "sg13g2_dfrbp_1"
pin = "Q"
max_capacitance_ff = 300

[aggressor_receiver]
instance = "aggressor_receiver"
cell = "sg13g2_dllrq_1"
pin = "D"
capacitance_ff = 2.52821
