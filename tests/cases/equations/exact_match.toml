# The probe point with gm1 and Cx chosen so that Zin with Cx is exactly 50 ohm in the tool's
# floating-point arithmetic, and gamma is exactly zero: an exact match with finite inputs.
# The two values were found by a search over neighbouring floats of gm1 and Cx and hold only
# while the tool's order of operations for Zin, the LU solve of the node equations included,
# stays as it is.
[[point]]
name = "exact_match"
frequency_hz = 1.0e9
temperature_k = 300.15
nef = 1.0
nef_pmos = 1.0
rs = 50.0
rf = 400.0
gm1 = 0.032195727140326875
gds1 = 1.2e-3
gds4 = 0.4e-3
gm4 = 2.0e-3
cx = 3.1030643209277737e-13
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
