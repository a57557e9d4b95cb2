# The block has no clock, since its ranks are delay-insensitive and need no timing constraint.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [all_inputs]
set_load 0.0035 [all_outputs]
