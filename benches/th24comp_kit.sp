* sarail__th24comp_1 beside the kit's o22a_1

.param period=16n
.param ramp=100p

* SUPPLIES
* signoff gives vdd, the models, the temperature and the cells.
vdrive drive 0 {vdd}
vth24comp th24comp_supply 0 {vdd}
vkit kit_supply 0 {vdd}

* STIMULUS
* B and C stay low. A rises, then D rises last and sets both cells. D stands at the ground end of our set
* stack, so it must also discharge n_set. D falls and releases the kit's X. A falls last and releases our Z
* from the VPWR end of our four series pfets.
va a 0 pulse(0 {vdd} {period/8} {ramp} {ramp} {5*period/8-ramp} {period})
vd d 0 pulse(0 {vdd} {3*period/8} {ramp} {ramp} {period/4-ramp} {period})

* TH24COMP_1 WITH ITS DRIVERS AND LOADS
* The 0 V source between D's driver and the pin reads the charge that the pin takes.
xth24comp_a1 a 0 0 drive drive th24comp_a_inverted sky130_fd_sc_hd__inv_1
xth24comp_a2 th24comp_a_inverted 0 0 drive drive th24comp_a sky130_fd_sc_hd__inv_1
xth24comp_b1 0 0 0 drive drive th24comp_b_inverted sky130_fd_sc_hd__inv_1
xth24comp_b2 th24comp_b_inverted 0 0 drive drive th24comp_b sky130_fd_sc_hd__inv_1
xth24comp_c1 0 0 0 drive drive th24comp_c_inverted sky130_fd_sc_hd__inv_1
xth24comp_c2 th24comp_c_inverted 0 0 drive drive th24comp_c sky130_fd_sc_hd__inv_1
xth24comp_d1 d 0 0 drive drive th24comp_d_inverted sky130_fd_sc_hd__inv_1
xth24comp_d2 th24comp_d_inverted 0 0 drive drive th24comp_d sky130_fd_sc_hd__inv_1
vth24comp_d th24comp_d th24comp_d_pin 0
xth24comp th24comp_a th24comp_b th24comp_c th24comp_d_pin 0 0 th24comp_supply th24comp_supply th24comp_z sarail__th24comp_1
xth24comp_load1 th24comp_z 0 0 drive drive th24comp_load1 sky130_fd_sc_hd__inv_1
xth24comp_load2 th24comp_z 0 0 drive drive th24comp_load2 sky130_fd_sc_hd__inv_1
xth24comp_load3 th24comp_z 0 0 drive drive th24comp_load3 sky130_fd_sc_hd__inv_1
xth24comp_load4 th24comp_z 0 0 drive drive th24comp_load4 sky130_fd_sc_hd__inv_1

* O22A_1 WITH A1=A, A2=B, B1=C AND B2=D, SO THAT X = (A+B)(C+D)
xkit_a1 a 0 0 drive drive kit_a_inverted sky130_fd_sc_hd__inv_1
xkit_a2 kit_a_inverted 0 0 drive drive kit_a sky130_fd_sc_hd__inv_1
xkit_b1 0 0 0 drive drive kit_b_inverted sky130_fd_sc_hd__inv_1
xkit_b2 kit_b_inverted 0 0 drive drive kit_b sky130_fd_sc_hd__inv_1
xkit_c1 0 0 0 drive drive kit_c_inverted sky130_fd_sc_hd__inv_1
xkit_c2 kit_c_inverted 0 0 drive drive kit_c sky130_fd_sc_hd__inv_1
xkit_d1 d 0 0 drive drive kit_d_inverted sky130_fd_sc_hd__inv_1
xkit_d2 kit_d_inverted 0 0 drive drive kit_d sky130_fd_sc_hd__inv_1
vkit_d kit_d kit_d_pin 0
xkit kit_a kit_b kit_c kit_d_pin 0 0 kit_supply kit_supply kit_z sky130_fd_sc_hd__o22a_1
xkit_load1 kit_z 0 0 drive drive kit_load1 sky130_fd_sc_hd__inv_1
xkit_load2 kit_z 0 0 drive drive kit_load2 sky130_fd_sc_hd__inv_1
xkit_load3 kit_z 0 0 drive drive kit_load3 sky130_fd_sc_hd__inv_1
xkit_load4 kit_z 0 0 drive drive kit_load4 sky130_fd_sc_hd__inv_1

.tran 1p {period} 0 2p

* DELAYS
* Each fall runs from the input that releases that cell, A for ours and D for the kit's.
.meas tran th24comp_rise trig v(th24comp_d) val='vdd/2' rise=1 targ v(th24comp_z) val='vdd/2' rise=1
.meas tran th24comp_fall trig v(th24comp_a) val='vdd/2' fall=1 targ v(th24comp_z) val='vdd/2' fall=1
.meas tran kit_rise trig v(kit_d) val='vdd/2' rise=1 targ v(kit_z) val='vdd/2' rise=1
.meas tran kit_fall trig v(kit_d) val='vdd/2' fall=1 targ v(kit_z) val='vdd/2' fall=1

* SUPPLY CHARGE OVER THE CYCLE
.meas tran th24comp_charge integ i(vth24comp) from=0 to='period'
.meas tran kit_charge integ i(vkit) from=0 to='period'

* CHARGE INTO D AS IT RISES
.meas tran th24comp_d_charge integ i(vth24comp_d) from='3*period/8' to='period/2'
.meas tran kit_d_charge integ i(vkit_d) from='3*period/8' to='period/2'

* FIGURES
.meas tran th24comp_rise_ps param='th24comp_rise*1e12'
.meas tran th24comp_fall_ps param='th24comp_fall*1e12'
.meas tran th24comp_energy_fj param='-vdd*th24comp_charge*1e15'
.meas tran th24comp_capacitance_ff param='th24comp_d_charge/vdd*1e15'
.meas tran kit_rise_ps param='kit_rise*1e12'
.meas tran kit_fall_ps param='kit_fall*1e12'
.meas tran kit_energy_fj param='-vdd*kit_charge*1e15'
.meas tran kit_capacitance_ff param='kit_d_charge/vdd*1e15'
.meas tran rise_ratio param='th24comp_rise_ps/kit_rise_ps'
.meas tran fall_ratio param='th24comp_fall_ps/kit_fall_ps'
.meas tran energy_ratio param='th24comp_energy_fj/kit_energy_fj'
.meas tran capacitance_ratio param='th24comp_capacitance_ff/kit_capacitance_ff'

* Give no run command here. Batch mode runs the .tran already, and a second run fails the param measures.
.control
set num_threads=1
.endc

.end
