# Deliberately garbled input: the device table is cut off mid-line.
kit = "ihp-sg13g2"
cell = "garbled"
finger_width_um = 3.0
rows = 2

[[device]]
name = "M1"
gate = "in
