# The coupled net cases. `wisket nets` makes one case of every layer, spacing and coupled span, and draws the rest with the seed.
seed = 20261221
corner = "tt"
# the corner whose layer RC caps each line's length
cap_corner = "ss"
liberty = "lib/wisket_tt.lib"
segment_um = 5.0
layers = ["Metal2", "Metal3", "Metal4", "Metal5"]
# times the layer's minimum spacing
spacings = [1, 2]
couplings = ["whole", "near", "far"]
drivers = ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_sdfbbp_1"]
receivers = [1, 2, 3]
length_um = [200.0, 1000.0]
stub_um = [10.0, 60.0]
directions = ["same", "opposite"]
