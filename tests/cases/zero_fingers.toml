# Deliberately wrong input: M2 has no fingers.
kit = "ihp-sg13g2"
cell = "zero_fingers"
finger_width_um = 3.0
rows = 2

[[device]]
name = "M1"
gate = "in"
drain = "y"
fingers = 4
drain_current_ma = 0.1

[[device]]
name = "M2"
gate = "in"
drain = "c"
fingers = 0
drain_current_ma = 0.1
