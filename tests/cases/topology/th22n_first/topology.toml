cell = "sarail__th22n_1"
groups = [["A"], ["B"]]

[ports]
A = "input"
B = "input"
RST = "input"
Z = "output"
VGND = "ground"
VNB = "pwell"
VPB = "nwell"
VPWR = "power"

# Input completeness and hysteresis apply over the groups A and B. Z holds while they disagree,
# so the partial-NULL vector and the hold margin apply to its four held states with RST low.
# RST is in no group, and the reset section alone judges its steps.
[outputs.Z]
set = "A & B"
release = "!A & !B"
storage = "X_Z"
reset = { pin = "RST", value = 0 }

# SET AND HOLD-1 NETWORK
[[device]]
name = "MN_SET_A"
model = "sky130_fd_pr__special_nfet_01v8"
drain = "n_set"
gate = "A"
source = "VGND"
bulk = "VNB"
w = 0.36
l = 0.15

[[device]]
name = "MN_SET_B"
model = "sky130_fd_pr__special_nfet_01v8"
drain = "X_Z"
gate = "B"
source = "n_set"
bulk = "VNB"
w = 0.36
l = 0.15

[[device]]
name = "MN_HOLD1_Z"
model = "sky130_fd_pr__special_nfet_01v8"
drain = "X_Z"
gate = "Z"
source = "n_hold"
bulk = "VNB"
w = 0.36
l = 0.15

[[device]]
name = "MN_HOLD1_A"
model = "sky130_fd_pr__special_nfet_01v8"
drain = "n_hold"
gate = "A"
source = "VGND"
bulk = "VNB"
w = 0.36
l = 0.15

[[device]]
name = "MN_HOLD1_B"
model = "sky130_fd_pr__special_nfet_01v8"
drain = "n_hold"
gate = "B"
source = "VGND"
bulk = "VNB"
w = 0.36
l = 0.15

# RELEASE AND HOLD-0 NETWORK
[[device]]
name = "MP_RELEASE_A"
model = "sky130_fd_pr__pfet_01v8_hvt"
drain = "p_release"
gate = "A"
source = "VPWR"
bulk = "VPB"
w = 0.63
l = 0.15

[[device]]
name = "MP_RELEASE_B"
model = "sky130_fd_pr__pfet_01v8_hvt"
drain = "X_Z"
gate = "B"
source = "p_release"
bulk = "VPB"
w = 0.63
l = 0.15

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
drain = "p_hold"
gate = "A"
source = "VPWR"
bulk = "VPB"
w = 0.63
l = 0.15

[[device]]
name = "MP_HOLD0_B"
model = "sky130_fd_pr__pfet_01v8_hvt"
drain = "p_hold"
gate = "B"
source = "VPWR"
bulk = "VPB"
w = 0.63
l = 0.15

# OUTPUT NOR OF X_Z AND RST
[[device]]
name = "MN_OUT"
model = "sky130_fd_pr__special_nfet_01v8"
drain = "Z"
gate = "X_Z"
source = "VGND"
bulk = "VNB"
w = 0.36
l = 0.15
fingers = 2

[[device]]
name = "MN_RESET"
model = "sky130_fd_pr__special_nfet_01v8"
drain = "Z"
gate = "RST"
source = "VGND"
bulk = "VNB"
w = 0.36
l = 0.15

[[device]]
name = "MP_RESET"
model = "sky130_fd_pr__pfet_01v8_hvt"
drain = "p_out"
gate = "RST"
source = "VPWR"
bulk = "VPB"
w = 0.63
l = 0.15

[[device]]
name = "MP_OUT"
model = "sky130_fd_pr__pfet_01v8_hvt"
drain = "Z"
gate = "X_Z"
source = "p_out"
bulk = "VPB"
w = 0.63
l = 0.15
fingers = 2

# DIFFUSION STRIPS, LEFT TO RIGHT
[[strip]]
side = "n"
devices = ["MN_HOLD1_Z", "MN_SET_B", "MN_SET_A", "MN_HOLD1_A", "MN_HOLD1_B", "MN_RESET", "MN_OUT"]

[[strip]]
side = "p"
devices = ["MP_HOLD0_Z", "MP_RELEASE_B", "MP_RELEASE_A", "MP_HOLD0_A", "MP_HOLD0_B", "MP_RESET", "MP_OUT"]
