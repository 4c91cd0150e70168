# written as plain text for tests/test_nets.py, not by `wisket nets`
name = "near_stub"
corner = "tt"
layer = "Metal2"
width_um = 0.2
spacing_um = 0.21
length_um = 100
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
cell = "sg13g2_dlhq_1"
pin = "D"
capacitance_ff = 2.5
tap_um = 30
stub_um = 12

[[receivers]]
instance = "victim_receiver_2"
cell = "sg13g2_dllrq_1"
pin = "GATE"
capacitance_ff = 3
tap_um = 100
stub_um = 0

[aggressor]
instance = "aggressor_driver"
cell = "sg13g2_dfrbp_2"
pin = "Q"
max_capacitance_ff = 600

[aggressor_receiver]
instance = "aggressor_receiver"
cell = "sg13g2_dfrbp_1"
pin = "D"
capacitance_ff = 2
