# A two-device mirror with unequal counts, for the tiler's tests.
kit = "ihp-sg13g2"
cell = "two_devices"
finger_width_um = 2.0
rows = 2

[[device]]
name = "MA"
gate = "g"
drain = "a"
fingers = 8
drain_current_ma = 0.1

[[device]]
name = "MB"
gate = "g"
drain = "b"
fingers = 20
drain_current_ma = 0.1
