# The cases that the paths bench runs in CI, one for each driver cell
cases = ["metal2_min_far", "metal4_min_far", "metal2_min_whole", "metal5_double_near", "metal3_min_far"]
