# Deliberately unusable point after a good one: no capacitance at X puts the input pole at infinity.
[[point]]
name = "probe"
frequency_hz = 1.0e9
temperature_k = 300.15
nef = 1.0
nef_pmos = 1.0
rs = 50.0
rf = 400.0
gm1 = 0.02
gds1 = 1.2e-3
gds4 = 0.4e-3
gm4 = 2.0e-3
cx = 400e-15
cgd1 = 60e-15
cy = 120e-15
gm2 = 0.07
rg2 = 1.5
gm3 = 0.0078
gm6 = 0.012
gm7 = 0.012
cm = 250e-15
gm5 = 6.0e-3
rl = 100.0
cl = 40e-12
cout = 250e-15
gout = 0.0
servo_gain = 50.0
servo_pole_hz = 2.0e4

[point.gate]
finger_width_um = 3.0
length_um = 0.13
extension_um = 0.29
contacts = 1
m2_width_um = 310.0
budget = 0.01

[[point]]
name = "no_cx"
frequency_hz = 1.0e9
temperature_k = 300.15
nef = 1.0
nef_pmos = 1.0
rs = 50.0
rf = 400.0
gm1 = 0.02
gds1 = 1.2e-3
gds4 = 0.4e-3
gm4 = 2.0e-3
cx = 0.0
cgd1 = 60e-15
cy = 120e-15
gm2 = 0.07
rg2 = 1.5
gm3 = 0.0078
gm6 = 0.012
gm7 = 0.012
cm = 250e-15
gm5 = 6.0e-3
rl = 100.0
cl = 40e-12
cout = 250e-15
gout = 0.0
servo_gain = 50.0
servo_pole_hz = 2.0e4

[point.gate]
finger_width_um = 3.0
length_um = 0.13
extension_um = 0.29
contacts = 1
m2_width_um = 310.0
budget = 0.01
