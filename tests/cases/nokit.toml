# Deliberately wrong input: a kit that is not on this machine.
kit = "nokit"
cell = "nokit_array"
finger_width_um = 3.0
rows = 2

[[device]]
name = "M1"
gate = "in"
drain = "y"
fingers = 4
drain_current_ma = 0.1
