# Deliberately wrong input: M1 carries no drain current.
kit = "ihp-sg13g2"
cell = "zero_current"
finger_width_um = 3.0
rows = 2

[[device]]
name = "M1"
gate = "in"
drain = "y"
fingers = 4
drain_current_ma = 0
