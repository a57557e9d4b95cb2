cell = "sarail__case_two_outputs"
groups = [["A"], ["B"]]

[ports]
A = "input"
B = "input"
Z = "output"
Y = "output"
VGND = "ground"
VNB = "pwell"
VPB = "nwell"
VPWR = "power"

[outputs.Z]
set = "A & B"
release = "!A & !B"
storage = "X_Z"

# Y is Z again through a buffer, so that each input has an arc to two outputs.
[outputs.Y]
set = "A & B"
release = "!A & !B"
storage = "X_Y"

# SET AND HOLD-1 NETWORK
# The hold-1 network is Z.A + Z.B, each branch with its own Z-gated nfet, so that no hold node
# needs a jumper across the strip.
[[device]]
name = "MN_SET_A"
model = "sky130_fd_pr__nfet_01v8"
drain = "n_set"
gate = "A"
source = "VGND"
bulk = "VNB"
w = 0.5
l = 0.15

[[device]]
name = "MN_SET_B"
model = "sky130_fd_pr__nfet_01v8"
drain = "X_Z"
gate = "B"
source = "n_set"
bulk = "VNB"
w = 0.5
l = 0.15

[[device]]
name = "MN_HOLD1_ZA"
model = "sky130_fd_pr__nfet_01v8"
drain = "X_Z"
gate = "Z"
source = "n_hold_a"
bulk = "VNB"
w = 0.5
l = 0.15

[[device]]
name = "MN_HOLD1_A"
model = "sky130_fd_pr__nfet_01v8"
drain = "n_hold_a"
gate = "A"
source = "VGND"
bulk = "VNB"
w = 0.5
l = 0.15

[[device]]
name = "MN_HOLD1_ZB"
model = "sky130_fd_pr__nfet_01v8"
drain = "X_Z"
gate = "Z"
source = "n_hold_b"
bulk = "VNB"
w = 0.5
l = 0.15

[[device]]
name = "MN_HOLD1_B"
model = "sky130_fd_pr__nfet_01v8"
drain = "n_hold_b"
gate = "B"
source = "VGND"
bulk = "VNB"
w = 0.5
l = 0.15

# RELEASE AND HOLD-0 NETWORK
[[device]]
name = "MP_RELEASE_A"
model = "sky130_fd_pr__pfet_01v8_hvt"
drain = "p_release"
gate = "A"
source = "VPWR"
bulk = "VPB"
w = 0.5
l = 0.15

[[device]]
name = "MP_RELEASE_B"
model = "sky130_fd_pr__pfet_01v8_hvt"
drain = "X_Z"
gate = "B"
source = "p_release"
bulk = "VPB"
w = 0.5
l = 0.15

[[device]]
name = "MP_HOLD0_ZA"
model = "sky130_fd_pr__pfet_01v8_hvt"
drain = "X_Z"
gate = "Z"
source = "p_hold_a"
bulk = "VPB"
w = 0.5
l = 0.15

[[device]]
name = "MP_HOLD0_A"
model = "sky130_fd_pr__pfet_01v8_hvt"
drain = "p_hold_a"
gate = "A"
source = "VPWR"
bulk = "VPB"
w = 0.5
l = 0.15

[[device]]
name = "MP_HOLD0_ZB"
model = "sky130_fd_pr__pfet_01v8_hvt"
drain = "X_Z"
gate = "Z"
source = "p_hold_b"
bulk = "VPB"
w = 0.5
l = 0.15

[[device]]
name = "MP_HOLD0_B"
model = "sky130_fd_pr__pfet_01v8_hvt"
drain = "p_hold_b"
gate = "B"
source = "VPWR"
bulk = "VPB"
w = 0.5
l = 0.15

# OUTPUT INVERTER
[[device]]
name = "MN_OUT"
model = "sky130_fd_pr__nfet_01v8"
drain = "Z"
gate = "X_Z"
source = "VGND"
bulk = "VNB"
w = 0.68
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

# BUFFER TO Y
[[device]]
name = "MN_BUFFER"
model = "sky130_fd_pr__nfet_01v8"
drain = "X_Y"
gate = "Z"
source = "VGND"
bulk = "VNB"
w = 0.5
l = 0.15

[[device]]
name = "MP_BUFFER"
model = "sky130_fd_pr__pfet_01v8_hvt"
drain = "X_Y"
gate = "Z"
source = "VPWR"
bulk = "VPB"
w = 0.5
l = 0.15

[[device]]
name = "MN_OUT_Y"
model = "sky130_fd_pr__nfet_01v8"
drain = "Y"
gate = "X_Y"
source = "VGND"
bulk = "VNB"
w = 0.68
l = 0.15

[[device]]
name = "MP_OUT_Y"
model = "sky130_fd_pr__pfet_01v8_hvt"
drain = "Y"
gate = "X_Y"
source = "VPWR"
bulk = "VPB"
w = 0.97
l = 0.15

# DIFFUSION STRIPS, LEFT TO RIGHT
[[strip]]
side = "n"
devices = ["MN_SET_B", "MN_SET_A", "MN_HOLD1_A", "MN_HOLD1_ZA", "MN_HOLD1_ZB", "MN_HOLD1_B", "MN_OUT"]

[[strip]]
side = "p"
devices = ["MP_RELEASE_B", "MP_RELEASE_A", "MP_HOLD0_A", "MP_HOLD0_ZA", "MP_HOLD0_ZB", "MP_HOLD0_B", "MP_OUT"]

[[strip]]
side = "n"
devices = ["MN_BUFFER", "MN_OUT_Y"]

[[strip]]
side = "p"
devices = ["MP_BUFFER", "MP_OUT_Y"]
