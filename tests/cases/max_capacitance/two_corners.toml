kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_025C_1v80"
lib = ["lib/sarail__tt_025C_1v80.lib"]
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss_125C_1v60"
lib = ["lib/sarail__ss_125C_1v60.lib"]
process = "ss"
vdd = 1.6
temp = 125

[spice]
options = "gmin=1e-15"
