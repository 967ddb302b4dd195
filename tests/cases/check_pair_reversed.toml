# The same pair with its devices given in the other order.
kit = "ihp-sg13g2"
cell = "check_pair_reversed"
finger_width_um = 1.5
rows = 3

[[device]]
name = "MB"
gate = "gb"
drain = "b"
fingers = 8
drain_current_ma = 0.1

[[device]]
name = "MA"
gate = "ga"
drain = "a"
fingers = 4
drain_current_ma = 0.1
