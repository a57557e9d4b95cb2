* sarail__thand0_1 beside the kit's a22o_1

.param period=16n
.param ramp=100p

* SUPPLIES
* signoff gives vdd, the models, the temperature and the cells.
vdrive drive 0 {vdd}
vthand0 thand0_supply 0 {vdd}
vkit kit_supply 0 {vdd}

* STIMULUS
* The kit has no non-inverting cell of our set function A.B + B.C + A.D. We compare a22o_1, the nearest
* non-inverting AND-OR of four inputs with the same output stage, on the product A.B that both share.
* C and D stay low. B rises, then A rises last and sets both cells. A is last because it stands at the
* ground end of both of our A.B paths, so it must also discharge the nodes above it. A falls and releases
* the kit's X, and B falls last and releases our Z, which on the schematic is our slower release.
va a 0 pulse(0 {vdd} {3*period/8} {ramp} {ramp} {period/4-ramp} {period})
vb b 0 pulse(0 {vdd} {period/8} {ramp} {ramp} {5*period/8-ramp} {period})

* THAND0_1 WITH ITS DRIVERS AND LOADS
* The 0 V source between A's driver and the pin reads the charge that the pin takes.
xthand0_a1 a 0 0 drive drive thand0_a_inverted sky130_fd_sc_hd__inv_1
xthand0_a2 thand0_a_inverted 0 0 drive drive thand0_a sky130_fd_sc_hd__inv_1
xthand0_b1 b 0 0 drive drive thand0_b_inverted sky130_fd_sc_hd__inv_1
xthand0_b2 thand0_b_inverted 0 0 drive drive thand0_b sky130_fd_sc_hd__inv_1
xthand0_c1 0 0 0 drive drive thand0_c_inverted sky130_fd_sc_hd__inv_1
xthand0_c2 thand0_c_inverted 0 0 drive drive thand0_c sky130_fd_sc_hd__inv_1
xthand0_d1 0 0 0 drive drive thand0_d_inverted sky130_fd_sc_hd__inv_1
xthand0_d2 thand0_d_inverted 0 0 drive drive thand0_d sky130_fd_sc_hd__inv_1
vthand0_a thand0_a thand0_a_pin 0
xthand0 thand0_a_pin thand0_b thand0_c thand0_d 0 0 thand0_supply thand0_supply thand0_z sarail__thand0_1
xthand0_load1 thand0_z 0 0 drive drive thand0_load1 sky130_fd_sc_hd__inv_1
xthand0_load2 thand0_z 0 0 drive drive thand0_load2 sky130_fd_sc_hd__inv_1
xthand0_load3 thand0_z 0 0 drive drive thand0_load3 sky130_fd_sc_hd__inv_1
xthand0_load4 thand0_z 0 0 drive drive thand0_load4 sky130_fd_sc_hd__inv_1

* A22O_1 WITH A1=A, A2=B, B1=C AND B2=D, SO THAT X = A.B + C.D
xkit_a1 a 0 0 drive drive kit_a_inverted sky130_fd_sc_hd__inv_1
xkit_a2 kit_a_inverted 0 0 drive drive kit_a sky130_fd_sc_hd__inv_1
xkit_b1 b 0 0 drive drive kit_b_inverted sky130_fd_sc_hd__inv_1
xkit_b2 kit_b_inverted 0 0 drive drive kit_b sky130_fd_sc_hd__inv_1
xkit_c1 0 0 0 drive drive kit_c_inverted sky130_fd_sc_hd__inv_1
xkit_c2 kit_c_inverted 0 0 drive drive kit_c sky130_fd_sc_hd__inv_1
xkit_d1 0 0 0 drive drive kit_d_inverted sky130_fd_sc_hd__inv_1
xkit_d2 kit_d_inverted 0 0 drive drive kit_d sky130_fd_sc_hd__inv_1
vkit_a kit_a kit_a_pin 0
xkit kit_a_pin kit_b kit_c kit_d 0 0 kit_supply kit_supply kit_z sky130_fd_sc_hd__a22o_1
xkit_load1 kit_z 0 0 drive drive kit_load1 sky130_fd_sc_hd__inv_1
xkit_load2 kit_z 0 0 drive drive kit_load2 sky130_fd_sc_hd__inv_1
xkit_load3 kit_z 0 0 drive drive kit_load3 sky130_fd_sc_hd__inv_1
xkit_load4 kit_z 0 0 drive drive kit_load4 sky130_fd_sc_hd__inv_1

.tran 1p {period} 0 2p

* DELAYS
* Each fall runs from the input that releases that cell, B for ours and A for the kit's.
.meas tran thand0_rise trig v(thand0_a) val='vdd/2' rise=1 targ v(thand0_z) val='vdd/2' rise=1
.meas tran thand0_fall trig v(thand0_b) val='vdd/2' fall=1 targ v(thand0_z) val='vdd/2' fall=1
.meas tran kit_rise trig v(kit_a) val='vdd/2' rise=1 targ v(kit_z) val='vdd/2' rise=1
.meas tran kit_fall trig v(kit_a) val='vdd/2' fall=1 targ v(kit_z) val='vdd/2' fall=1

* SUPPLY CHARGE OVER THE CYCLE
.meas tran thand0_charge integ i(vthand0) from=0 to='period'
.meas tran kit_charge integ i(vkit) from=0 to='period'

* CHARGE INTO A AS IT RISES
.meas tran thand0_a_charge integ i(vthand0_a) from='3*period/8' to='period/2'
.meas tran kit_a_charge integ i(vkit_a) from='3*period/8' to='period/2'

* FIGURES
.meas tran thand0_rise_ps param='thand0_rise*1e12'
.meas tran thand0_fall_ps param='thand0_fall*1e12'
.meas tran thand0_energy_fj param='-vdd*thand0_charge*1e15'
.meas tran thand0_capacitance_ff param='thand0_a_charge/vdd*1e15'
.meas tran kit_rise_ps param='kit_rise*1e12'
.meas tran kit_fall_ps param='kit_fall*1e12'
.meas tran kit_energy_fj param='-vdd*kit_charge*1e15'
.meas tran kit_capacitance_ff param='kit_a_charge/vdd*1e15'
.meas tran rise_ratio param='thand0_rise_ps/kit_rise_ps'
.meas tran fall_ratio param='thand0_fall_ps/kit_fall_ps'
.meas tran energy_ratio param='thand0_energy_fj/kit_energy_fj'
.meas tran capacitance_ratio param='thand0_capacitance_ff/kit_capacitance_ff'

* Give no run command here. Batch mode runs the .tran already, and a second run fails the param measures.
.control
set num_threads=1
.endc

.end
