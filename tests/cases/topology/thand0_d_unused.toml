cell = "sarail__thand0_1"
groups = [["A", "C"], ["B", "D"]]

[ports]
A = "input"
B = "input"
C = "input"
D = "input"
Z = "output"
VGND = "ground"
VNB = "pwell"
VPB = "nwell"
VPWR = "power"

# A and C are the two rails of one dual-rail group, and B and D of the other, as K0 of the incrementer bit
# takes them (architecture section 4). Z holds while the input is partly DATA.
[outputs.Z]
# D is left out of the set function, while the transistors still use it.
set = "A & B | B & C"
release = "!A & !B & !C & !D"
storage = "X_Z"

# SET NETWORK
# The set function A.B + B.C + A.D is drawn as A.(B + D) + B.C.
[[device]]
name = "MN_SET_A"
model = "sky130_fd_pr__nfet_01v8"
drain = "X_Z"
gate = "A"
source = "n_set1"
bulk = "VNB"
w = 0.42
l = 0.15

[[device]]
name = "MN_SET_B1"
model = "sky130_fd_pr__nfet_01v8"
drain = "n_set1"
gate = "B"
source = "VGND"
bulk = "VNB"
w = 0.42
l = 0.15

[[device]]
name = "MN_SET_D"
model = "sky130_fd_pr__nfet_01v8"
drain = "n_set1"
gate = "D"
source = "VGND"
bulk = "VNB"
w = 0.42
l = 0.15

[[device]]
name = "MN_SET_B2"
model = "sky130_fd_pr__nfet_01v8"
drain = "X_Z"
gate = "B"
source = "n_set2"
bulk = "VNB"
w = 0.42
l = 0.15

[[device]]
name = "MN_SET_C"
model = "sky130_fd_pr__nfet_01v8"
drain = "n_set2"
gate = "C"
source = "VGND"
bulk = "VNB"
w = 0.42
l = 0.15

# HOLD-1 NETWORK
[[device]]
name = "MN_HOLD1_A"
model = "sky130_fd_pr__nfet_01v8"
drain = "X_Z"
gate = "A"
source = "n_hold"
bulk = "VNB"
w = 0.42
l = 0.15

[[device]]
name = "MN_HOLD1_B"
model = "sky130_fd_pr__nfet_01v8"
drain = "X_Z"
gate = "B"
source = "n_hold"
bulk = "VNB"
w = 0.42
l = 0.15

[[device]]
name = "MN_HOLD1_C"
model = "sky130_fd_pr__nfet_01v8"
drain = "X_Z"
gate = "C"
source = "n_hold"
bulk = "VNB"
w = 0.42
l = 0.15

[[device]]
name = "MN_HOLD1_D"
model = "sky130_fd_pr__nfet_01v8"
drain = "X_Z"
gate = "D"
source = "n_hold"
bulk = "VNB"
w = 0.42
l = 0.15

[[device]]
name = "MN_HOLD1_Z"
model = "sky130_fd_pr__nfet_01v8"
drain = "n_hold"
gate = "Z"
source = "VGND"
bulk = "VNB"
w = 0.42
l = 0.15

# RELEASE NETWORK
[[device]]
name = "MP_RELEASE_A"
model = "sky130_fd_pr__pfet_01v8_hvt"
drain = "p_release1"
gate = "A"
source = "VPWR"
bulk = "VPB"
w = 0.63
l = 0.15

[[device]]
name = "MP_RELEASE_C"
model = "sky130_fd_pr__pfet_01v8_hvt"
drain = "p_release2"
gate = "C"
source = "p_release1"
bulk = "VPB"
w = 0.63
l = 0.15

[[device]]
name = "MP_RELEASE_B"
model = "sky130_fd_pr__pfet_01v8_hvt"
drain = "p_release3"
gate = "B"
source = "p_release2"
bulk = "VPB"
w = 0.63
l = 0.15

[[device]]
name = "MP_RELEASE_D"
model = "sky130_fd_pr__pfet_01v8_hvt"
drain = "X_Z"
gate = "D"
source = "p_release3"
bulk = "VPB"
w = 0.63
l = 0.15

# HOLD-0 NETWORK
# The complement of the set function is drawn as !A.(!B + !C) + !B.!D, behind the Z-gated pfet.
[[device]]
name = "MP_HOLD0_Z"
model = "sky130_fd_pr__pfet_01v8_hvt"
drain = "X_Z"
gate = "Z"
source = "p_hold"
bulk = "VPB"
w = 0.63
l = 0.15

[[device]]
name = "MP_HOLD0_A"
model = "sky130_fd_pr__pfet_01v8_hvt"
drain = "p_hold_a"
gate = "A"
source = "VPWR"
bulk = "VPB"
w = 0.63
l = 0.15

[[device]]
name = "MP_HOLD0_B1"
model = "sky130_fd_pr__pfet_01v8_hvt"
drain = "p_hold"
gate = "B"
source = "p_hold_a"
bulk = "VPB"
w = 0.63
l = 0.15

[[device]]
name = "MP_HOLD0_C"
model = "sky130_fd_pr__pfet_01v8_hvt"
drain = "p_hold"
gate = "C"
source = "p_hold_a"
bulk = "VPB"
w = 0.63
l = 0.15

[[device]]
name = "MP_HOLD0_B2"
model = "sky130_fd_pr__pfet_01v8_hvt"
drain = "p_hold"
gate = "B"
source = "p_hold_d"
bulk = "VPB"
w = 0.63
l = 0.15

[[device]]
name = "MP_HOLD0_D"
model = "sky130_fd_pr__pfet_01v8_hvt"
drain = "p_hold_d"
gate = "D"
source = "VPWR"
bulk = "VPB"
w = 0.63
l = 0.15

# OUTPUT INVERTER
[[device]]
name = "MN_OUT"
model = "sky130_fd_pr__nfet_01v8"
drain = "Z"
gate = "X_Z"
source = "VGND"
bulk = "VNB"
w = 0.65
l = 0.15

[[device]]
name = "MP_OUT"
model = "sky130_fd_pr__pfet_01v8_hvt"
drain = "Z"
gate = "X_Z"
source = "VPWR"
bulk = "VPB"
w = 0.97
l = 0.15

# DIFFUSION STRIPS, LEFT TO RIGHT
# The n side needs two strips, since its set and hold-1 networks have four nodes of odd degree.
[[strip]]
side = "n"
devices = ["MN_OUT", "MN_SET_D", "MN_SET_B1", "MN_HOLD1_Z", "MN_HOLD1_D", "MN_HOLD1_B", "MN_HOLD1_C", "MN_HOLD1_A"]

[[strip]]
side = "n"
devices = ["MN_SET_A", "MN_SET_B2", "MN_SET_C"]

[[strip]]
side = "p"
devices = ["MP_OUT", "MP_HOLD0_D", "MP_HOLD0_B2", "MP_HOLD0_Z", "MP_RELEASE_D", "MP_RELEASE_B", "MP_RELEASE_C", "MP_RELEASE_A", "MP_HOLD0_A", "MP_HOLD0_B1", "MP_HOLD0_C"]
