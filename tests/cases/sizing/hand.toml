# The hand-chosen design that the op bench was run on at all 45 points, before the sizing step
# exists. Transistor widths are fingers times finger width; each rppd's length follows from its
# ohm and width. Levels are at tt, 1.2 V, 27 C.
design = "hand"

[levels]
vref_v = 0.53
cascode_v = 0.85
out_window_v = [0.45, 0.59]

[[device]]
name = "MB"
kind = "pmos"
w_um = 20
l_um = 0.5
fingers = 4
finger_width_um = 5

[[device]]
name = "CB"
kind = "pmos_cap"
w_um = 120
l_um = 10
fingers = 12
finger_width_um = 10

[[device]]
name = "M4"
kind = "pmos"
w_um = 560
l_um = 0.5
fingers = 112
finger_width_um = 5

[[device]]
name = "M1"
kind = "nmos"
w_um = 121.1
l_um = 0.13
fingers = 35
finger_width_um = 3.46

[[device]]
name = "RF"
kind = "rppd"
width_um = 4
ohm = 346

[[device]]
name = "M2"
kind = "nmos"
w_um = 432.5
l_um = 0.13
fingers = 125
finger_width_um = 3.46

[[device]]
name = "M2C"
kind = "nmos"
w_um = 1297.5
l_um = 0.13
fingers = 375
finger_width_um = 3.46

[[device]]
name = "M3"
kind = "nmos"
w_um = 55.36
l_um = 0.13
fingers = 16
finger_width_um = 3.46

[[device]]
name = "M6"
kind = "pmos"
w_um = 60
l_um = 0.2
fingers = 15
finger_width_um = 4

[[device]]
name = "M7"
kind = "pmos"
w_um = 60
l_um = 0.2
fingers = 15
finger_width_um = 4

[[device]]
name = "M5"
kind = "pmos"
w_um = 900
l_um = 0.35
fingers = 150
finger_width_um = 6

[[device]]
name = "R5"
kind = "rppd"
width_um = 20
ohm = 19

[[device]]
name = "M5D"
kind = "pmos"
w_um = 18
l_um = 0.35
fingers = 3
finger_width_um = 6

[[device]]
name = "R5D"
kind = "rppd"
width_um = 1
ohm = 1295

[[device]]
name = "MT"
kind = "nmos"
w_um = 16
l_um = 1
fingers = 4
finger_width_um = 4

[[device]]
name = "RT"
kind = "rppd"
width_um = 0.5
ohm = 50000

[[device]]
name = "CT"
kind = "cmim"
width_um = 58
length_um = 58
value_pf = 5.05

[[device]]
name = "C5"
kind = "pmos_cap"
w_um = 200
l_um = 10
fingers = 20
finger_width_um = 10

[[device]]
name = "MF"
kind = "nmos"
w_um = 54
l_um = 4
fingers = 27
finger_width_um = 2

[[device]]
name = "MS"
kind = "nmos"
w_um = 8
l_um = 1
fingers = 2
finger_width_um = 4

[[device]]
name = "MSA"
kind = "nmos"
w_um = 2
l_um = 4
fingers = 1
finger_width_um = 2

[[device]]
name = "MSB"
kind = "nmos"
w_um = 2
l_um = 4
fingers = 1
finger_width_um = 2

[[device]]
name = "MSLA"
kind = "pmos"
w_um = 4
l_um = 2
fingers = 1
finger_width_um = 4

[[device]]
name = "MSLB"
kind = "pmos"
w_um = 4
l_um = 2
fingers = 1
finger_width_um = 4

[[device]]
name = "RST"
kind = "rppd"
width_um = 0.5
ohm = 10000

[[device]]
name = "CS"
kind = "cmim"
width_um = 116
length_um = 116
value_pf = 20.18

[[device]]
name = "RL"
kind = "rppd"
width_um = 4
ohm = 203

[[device]]
name = "CL"
kind = "nmos_cap"
w_um = 270
l_um = 10
fingers = 27
finger_width_um = 10

[[device]]
name = "MR"
kind = "pmos"
w_um = 4
l_um = 0.5
fingers = 1
finger_width_um = 4

[[device]]
name = "RR"
kind = "rppd"
width_um = 0.5
ohm = 26000

[[device]]
name = "CR"
kind = "nmos_cap"
w_um = 50
l_um = 10
fingers = 5
finger_width_um = 10

[[device]]
name = "MBN"
kind = "pmos"
w_um = 2
l_um = 0.5
fingers = 1
finger_width_um = 2

[[device]]
name = "MND"
kind = "nmos"
w_um = 8
l_um = 4
fingers = 4
finger_width_um = 2

[[device]]
name = "MNC"
kind = "nmos"
w_um = 8
l_um = 4
fingers = 4
finger_width_um = 2

[[device]]
name = "MPC"
kind = "pmos"
w_um = 40
l_um = 2
fingers = 8
finger_width_um = 5

[[device]]
name = "MC"
kind = "pmos"
w_um = 40
l_um = 2
fingers = 8
finger_width_um = 5

[[device]]
name = "CPC"
kind = "pmos_cap"
w_um = 200
l_um = 10
fingers = 20
finger_width_um = 10

[[device]]
name = "CNB"
kind = "nmos_cap"
w_um = 50
l_um = 10
fingers = 5
finger_width_um = 10

[[device]]
name = "RC"
kind = "rppd"
width_um = 0.5
ohm = 28200

[[device]]
name = "MCR"
kind = "nmos"
w_um = 1.5
l_um = 0.13
fingers = 1
finger_width_um = 1.5

[[device]]
name = "CC"
kind = "nmos_cap"
w_um = 50
l_um = 10
fingers = 5
finger_width_um = 10

