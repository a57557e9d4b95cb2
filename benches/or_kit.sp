* sarail__th12_1 beside the kit's or2_1

.param period=16n
.param ramp=100p

* SUPPLIES
* signoff gives vdd, the models, the temperature and the cells.
vdrive drive 0 {vdd}
vth12 th12_supply 0 {vdd}
vkit kit_supply 0 {vdd}

* STIMULUS
* A toggles and B stays low.
va a 0 pulse(0 {vdd} {period/4} {ramp} {ramp} {period/2-ramp} {period})

* TH12_1 WITH ITS DRIVERS AND LOADS
xth12_a1 a 0 0 drive drive th12_a_inverted sky130_fd_sc_hd__inv_1
xth12_a2 th12_a_inverted 0 0 drive drive th12_a sky130_fd_sc_hd__inv_1
xth12_b1 0 0 0 drive drive th12_b_inverted sky130_fd_sc_hd__inv_1
xth12_b2 th12_b_inverted 0 0 drive drive th12_b sky130_fd_sc_hd__inv_1
xth12 th12_a th12_b 0 0 th12_supply th12_supply th12_z sarail__th12_1
xth12_load1 th12_z 0 0 drive drive th12_load1 sky130_fd_sc_hd__inv_1
xth12_load2 th12_z 0 0 drive drive th12_load2 sky130_fd_sc_hd__inv_1
xth12_load3 th12_z 0 0 drive drive th12_load3 sky130_fd_sc_hd__inv_1
xth12_load4 th12_z 0 0 drive drive th12_load4 sky130_fd_sc_hd__inv_1

* OR2_1
xkit_a1 a 0 0 drive drive kit_a_inverted sky130_fd_sc_hd__inv_1
xkit_a2 kit_a_inverted 0 0 drive drive kit_a sky130_fd_sc_hd__inv_1
xkit_b1 0 0 0 drive drive kit_b_inverted sky130_fd_sc_hd__inv_1
xkit_b2 kit_b_inverted 0 0 drive drive kit_b sky130_fd_sc_hd__inv_1
xkit kit_a kit_b 0 0 kit_supply kit_supply kit_z sky130_fd_sc_hd__or2_1
xkit_load1 kit_z 0 0 drive drive kit_load1 sky130_fd_sc_hd__inv_1
xkit_load2 kit_z 0 0 drive drive kit_load2 sky130_fd_sc_hd__inv_1
xkit_load3 kit_z 0 0 drive drive kit_load3 sky130_fd_sc_hd__inv_1
xkit_load4 kit_z 0 0 drive drive kit_load4 sky130_fd_sc_hd__inv_1

.tran 1p {period} 0 2p

* DELAYS FROM A TO Z
.meas tran th12_rise trig v(th12_a) val='vdd/2' rise=1 targ v(th12_z) val='vdd/2' rise=1
.meas tran th12_fall trig v(th12_a) val='vdd/2' fall=1 targ v(th12_z) val='vdd/2' fall=1
.meas tran kit_rise trig v(kit_a) val='vdd/2' rise=1 targ v(kit_z) val='vdd/2' rise=1
.meas tran kit_fall trig v(kit_a) val='vdd/2' fall=1 targ v(kit_z) val='vdd/2' fall=1

* SUPPLY CHARGE OVER THE CYCLE
.meas tran th12_charge integ i(vth12) from=0 to='period'
.meas tran kit_charge integ i(vkit) from=0 to='period'

* FIGURES
.meas tran th12_rise_ps param='th12_rise*1e12'
.meas tran th12_fall_ps param='th12_fall*1e12'
.meas tran th12_energy_fj param='-vdd*th12_charge*1e15'
.meas tran kit_rise_ps param='kit_rise*1e12'
.meas tran kit_fall_ps param='kit_fall*1e12'
.meas tran kit_energy_fj param='-vdd*kit_charge*1e15'
.meas tran rise_ratio param='th12_rise_ps/kit_rise_ps'
.meas tran fall_ratio param='th12_fall_ps/kit_fall_ps'
.meas tran energy_ratio param='th12_energy_fj/kit_energy_fj'

* Give no run command here. Batch mode runs the .tran already, and a second run fails the param measures.
.control
set num_threads=1
.endc

.end
