# Deliberately garbled input: a number cut off mid-way.
[[point]]
name = "garbled"
frequency_hz = 1.0e9
temperature_k = 300.15
nef = 1.0
rs = 50.0
rf = 400.0
gm1 = 0.02
gds1 = 1.2e-3
gds4 = 0.4e-3
gm4 = 2.0e-3
cx = 400e-15
cgd1 = 60e-15
cy = 120e-15
gm2 = 0.07e
