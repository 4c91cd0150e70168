# Points between the index points of our constraint tables, each held to a direct search in tests/test_held_points.py.

# from a random draw of 95 points over the four cells at 02b415c, where the table missed by 1.54 of the bound
[[point]]
cell = "sg13g2_dfrbp_1"
pin = "RESET_B"
timing_type = "removal_rising"
table = "rise_constraint"
constrained_ns = 0.02213
related_ns = 0.09765
