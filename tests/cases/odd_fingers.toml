# Deliberately wrong input: an odd finger count cannot be paired on shared drains.
kit = "ihp-sg13g2"
cell = "odd_fingers"
finger_width_um = 3.0
rows = 2

[[device]]
name = "M1"
gate = "in"
drain = "y"
fingers = 5
drain_current_ma = 0.1
