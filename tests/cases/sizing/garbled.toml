name = "lna"
limits = "../../../signoff/lna.limits.toml"

[source]
rs_ohm = 50.0
pad_ff = = 50.0
