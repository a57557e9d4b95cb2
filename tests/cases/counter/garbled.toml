module = "register_rank"
bits = 4
reset = "RST"

[ports]
RST = "input"
D0 = "input bus"
D1 = "input bus"
KO = "output"
KI = "input"
KN = "input"
Q0 = "output bus"
Q1 = "output bus"
K1 = "output"

[completion]
bit = "sarail__th12_1"
rank = "sarail__th44_1"
inverter = "sky130_fd_sc_hd__inv_1"

# RANK 1, RESET TO DATA 0
[[rank]]
name = "rank1"
data = ["D0", "D1"]
rails = ["rank1_rail0", "rank1_rail1"]
cells = ["sarail__th22d_1" "sarail__th22n_1"]
request = "rank1_request"
completion = "KO"

# RANK 2, RESET TO NULL
[[rank]]
name = "rank2"
data = ["rank1_rail0", "rank1_rail1"]
rails = ["Q0", "Q1"]
cells = ["sarail__th22n_1", "sarail__th22n_1"]
request = "rank2_request"
completion = "rank1_request"

# REQUEST OF RANK 2, WITH NO RESET
[[gate]]
name = "rank2_join"
cell = "sarail__th22_2"
pins = { A = "KI", B = "KN", Z = "rank2_request" }

# CARRY RAIL 1 OF BIT 0
[[gate]]
name = "carry1_bit0"
cell = "sarail__th22_1"
pins = { A = "Q1[0]", B = "rank2_bit_complete[0]", Z = "K1" }
