# Small-signal points of the stage for the design equations and their lcapy derivation.
# SI units. The probe point follows the architecture's schematic probe (M1 120 um, M2 310 um,
# M3 36 um, RF 400 ohm, RL 100 ohm); the others move one part of the stage at a time.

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

# Y unloaded, ideal mirror and no servo: the paper's forms hold to 1e-8. The capacitances of
# 1 aF at X and at the mirror put their poles above 1e15 Hz, because a capacitance of zero has
# its pole at infinity and stops the command.
[[point]]
name = "ideal"
frequency_hz = 1.0e6
temperature_k = 290.0
nef = 1.0
nef_pmos = 1.0
rs = 50.0
rf = 400.0
gm1 = 0.02
gds1 = 0.0
gds4 = 0.0
gm4 = 0.0
cx = 1e-18
cgd1 = 0.0
cy = 0.0
gm2 = 0.09
rg2 = 0.0
gm3 = 0.01
gm6 = 0.01
gm7 = 0.01
cm = 1e-18
gm5 = 0.0
rl = 100.0
cl = 1.0
cout = 0.0
gout = 0.0
servo_gain = 0.0
servo_pole_hz = 1.0e4

# A heavily loaded Y: gds1 and gds4 at 450 ohm, where the unloaded forms are far off.
[[point]]
name = "loaded"
frequency_hz = 2.0e8
temperature_k = 358.15
nef = 1.2
nef_pmos = 1.5
rs = 50.0
rf = 400.0
gm1 = 0.02
gds1 = 1.6e-3
gds4 = 0.62e-3
gm4 = 2.5e-3
cx = 300e-15
cgd1 = 50e-15
cy = 100e-15
gm2 = 0.08
rg2 = 2.0
gm3 = 0.0089
gm6 = 0.012
gm7 = 0.012
cm = 250e-15
gm5 = 8.0e-3
rl = 100.0
cl = 20e-12
cout = 250e-15
gout = 2e-3
servo_gain = 100.0
servo_pole_hz = 1.0e4

# The band edge at 2 GHz with large capacitances.
[[point]]
name = "band_edge"
frequency_hz = 2.0e9
temperature_k = 233.15
nef = 0.9
nef_pmos = 0.9
rs = 50.0
rf = 350.0
gm1 = 0.022
gds1 = 1.0e-3
gds4 = 0.3e-3
gm4 = 1.5e-3
cx = 600e-15
cgd1 = 90e-15
cy = 200e-15
gm2 = 0.085
rg2 = 1.0
gm3 = 0.0105
gm6 = 0.015
gm7 = 0.015
cm = 400e-15
gm5 = 5.0e-3
rl = 120.0
cl = 40e-12
cout = 250e-15
gout = 0.0
servo_gain = 50.0
servo_pole_hz = 2.0e4

# The low band edge, where vcm and the servo matter.
[[point]]
name = "low_edge"
frequency_hz = 1.0e8
temperature_k = 300.15
nef = 1.0
nef_pmos = 1.0
rs = 50.0
rf = 450.0
gm1 = 0.019
gds1 = 0.8e-3
gds4 = 0.2e-3
gm4 = 1.0e-3
cx = 350e-15
cgd1 = 55e-15
cy = 110e-15
gm2 = 0.075
rg2 = 1.2
gm3 = 0.0075
gm6 = 0.011
gm7 = 0.011
cm = 200e-15
gm5 = 7.0e-3
rl = 90.0
cl = 20e-12
cout = 250e-15
gout = 0.0
servo_gain = 200.0
servo_pole_hz = 5.0e4

# A mirror that is not unity and a slow mirror pole.
[[point]]
name = "mirror"
frequency_hz = 1.5e9
temperature_k = 300.15
nef = 1.1
nef_pmos = 1.45
rs = 50.0
rf = 380.0
gm1 = 0.021
gds1 = 1.1e-3
gds4 = 0.35e-3
gm4 = 2.2e-3
cx = 450e-15
cgd1 = 70e-15
cy = 150e-15
gm2 = 0.072
rg2 = 1.8
gm3 = 0.0081
gm6 = 0.009
gm7 = 0.0095
cm = 600e-15
gm5 = 6.5e-3
rl = 100.0
cl = 40e-12
cout = 300e-15
gout = 1e-3
servo_gain = 50.0
servo_pole_hz = 2.0e4
