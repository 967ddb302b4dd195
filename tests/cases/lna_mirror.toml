# Finger counts of the first mirror array, in the ratio of the architecture's probe
# (M1 120 um, M2 310 um, M3 36 um), until the sizing writes them.
kit = "ihp-sg13g2"
cell = "lna_mirror"
finger_width_um = 3.0
rows = 4

[[device]]
name = "M1"
gate = "in"
drain = "y"
fingers = 40

[[device]]
name = "M2"
gate = "in"
drain = "c"
fingers = 104

[[device]]
name = "M3"
gate = "y"
drain = "d3"
fingers = 12
