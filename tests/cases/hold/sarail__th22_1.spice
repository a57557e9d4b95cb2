* sarail__th22_1 ports and storage node only, for tests that stop before ngspice reads a model
.subckt sarail__th22_1 A B VGND VNB VPB VPWR Z
C0 x_z VGND 1e-15
.ends sarail__th22_1
