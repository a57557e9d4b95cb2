* sarail__th22_1 beside the kit's maj3_1 C-element

.param period=16n
.param ramp=100p

* SUPPLIES
* signoff gives vdd, the models, the temperature and the cells.
vdrive drive 0 {vdd}
vth22 th22_supply 0 {vdd}
vkit kit_supply 0 {vdd}

* STIMULUS
va a 0 pulse(0 {vdd} {period/8} {ramp} {ramp} {period/2-ramp} {period})
vb b 0 pulse(0 {vdd} {3*period/8} {ramp} {ramp} {period/2-ramp} {period})

* TH22_1 WITH ITS DRIVERS AND LOADS
* The 0 V source between B's driver and the pin reads the charge that the pin takes.
xth22_a1 a 0 0 drive drive th22_a_inverted sky130_fd_sc_hd__inv_1
xth22_a2 th22_a_inverted 0 0 drive drive th22_a sky130_fd_sc_hd__inv_1
xth22_b1 b 0 0 drive drive th22_b_inverted sky130_fd_sc_hd__inv_1
xth22_b2 th22_b_inverted 0 0 drive drive th22_b sky130_fd_sc_hd__inv_1
vth22_b th22_b th22_b_pin 0
xth22 th22_a th22_b_pin 0 0 th22_supply th22_supply th22_z sarail__th22_1
xth22_load1 th22_z 0 0 drive drive th22_load1 sky130_fd_sc_hd__inv_1
xth22_load2 th22_z 0 0 drive drive th22_load2 sky130_fd_sc_hd__inv_1
xth22_load3 th22_z 0 0 drive drive th22_load3 sky130_fd_sc_hd__inv_1
xth22_load4 th22_z 0 0 drive drive th22_load4 sky130_fd_sc_hd__inv_1

* MAJ3_1 WITH X FED BACK TO C
xkit_a1 a 0 0 drive drive kit_a_inverted sky130_fd_sc_hd__inv_1
xkit_a2 kit_a_inverted 0 0 drive drive kit_a sky130_fd_sc_hd__inv_1
xkit_b1 b 0 0 drive drive kit_b_inverted sky130_fd_sc_hd__inv_1
xkit_b2 kit_b_inverted 0 0 drive drive kit_b sky130_fd_sc_hd__inv_1
vkit_b kit_b kit_b_pin 0
xkit kit_a kit_b_pin kit_z 0 0 kit_supply kit_supply kit_z sky130_fd_sc_hd__maj3_1
xkit_load1 kit_z 0 0 drive drive kit_load1 sky130_fd_sc_hd__inv_1
xkit_load2 kit_z 0 0 drive drive kit_load2 sky130_fd_sc_hd__inv_1
xkit_load3 kit_z 0 0 drive drive kit_load3 sky130_fd_sc_hd__inv_1
xkit_load4 kit_z 0 0 drive drive kit_load4 sky130_fd_sc_hd__inv_1

.tran 1p {period} 0 2p

* DELAYS FROM B TO Z
.meas tran th22_rise trig v(th22_b) val='vdd/2' rise=1 targ v(th22_z) val='vdd/2' rise=1
.meas tran th22_fall trig v(th22_b) val='vdd/2' fall=1 targ v(th22_z) val='vdd/2' fall=1
.meas tran kit_rise trig v(kit_b) val='vdd/2' rise=1 targ v(kit_z) val='vdd/2' rise=1
.meas tran kit_fall trig v(kit_b) val='vdd/2' fall=1 targ v(kit_z) val='vdd/2' fall=1

* SUPPLY CHARGE OVER THE CYCLE
.meas tran th22_charge integ i(vth22) from=0 to='period'
.meas tran kit_charge integ i(vkit) from=0 to='period'

* CHARGE INTO B AS IT RISES
.meas tran th22_b_charge integ i(vth22_b) from='3*period/8' to='period/2'
.meas tran kit_b_charge integ i(vkit_b) from='3*period/8' to='period/2'

* FIGURES
.meas tran th22_rise_ps param='th22_rise*1e12'
.meas tran th22_fall_ps param='th22_fall*1e12'
.meas tran th22_energy_fj param='-vdd*th22_charge*1e15'
.meas tran th22_capacitance_ff param='th22_b_charge/vdd*1e15'
.meas tran kit_rise_ps param='kit_rise*1e12'
.meas tran kit_fall_ps param='kit_fall*1e12'
.meas tran kit_energy_fj param='-vdd*kit_charge*1e15'
.meas tran kit_capacitance_ff param='kit_b_charge/vdd*1e15'
.meas tran rise_ratio param='th22_rise_ps/kit_rise_ps'
.meas tran fall_ratio param='th22_fall_ps/kit_fall_ps'
.meas tran energy_ratio param='th22_energy_fj/kit_energy_fj'
.meas tran capacitance_ratio param='th22_capacitance_ff/kit_capacitance_ff'

* Give no run command here. Batch mode runs the .tran already, and a second run fails the param measures.
.control
set num_threads=1
.endc

.end
